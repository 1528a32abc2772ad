* krestel_mirror: cascoded pmos mirror, vp diode, x feed and four outputs

.subckt krestel_mirror vdd vss vp vc x iout0 iout1 iout2 iout3 off0 off1 off2 off3

* unit: 64/6.4 runs 5 uA at 0.5 uA per square with 410 um2 of gate
* mp_b is cascoded like every other unit, so all units run at the same vsd
xmpb nd vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmpcb vp vc nd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* mp_a feeds x through its cascode so that x sees no vdd overlap
xmpa na vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmpca x vc na vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* outputs: two units each, 820 um2 keeps a pair near 0.45% sigma
xmo0a no0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo0b no0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo1a no1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo1b no1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo2a no2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo2b no2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo3a no3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmo3b no3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* output cascodes at a quarter of the units' density to save vsg
xmc0 iout0 vc no0 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmc1 iout1 vc no1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmc2 iout2 vc no2 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmc3 iout3 vc no3 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* output switches: off_i high steers mo_i's current to vss at its drain and turns mc_i off
* mo_i stays saturated with its gate charge unchanged, so vp and the other outputs barely move
* 2/0.5 drops about 10 mV at 10 uA at slow_cold, and leaks a few pA while off
xmst0 no0 off0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst1 no1 off1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst2 no2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst3 no3 off3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias: vc hangs from vdd so that the units' drains follow the supply
* and their gate-drain overlap counts as vp's capacitance to vdd, not to vss
* 8/4 gives about 0.2 V more vsg than the output cascodes, which is the units' vsd
xmcb vc vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmns vc vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

* vc to vdd: an output that turns off or on moves its cascode's channel charge, about 80 fC, into vc,
* whose 3 pF of gates alone would take 25 mV and pull every other output's drain with it
* cap2m over the array, met5 on vc and the met4 sheet on vdd; 33.515 x 60.4 holds the value of a 45 um square
* in the column beside the vp capacitors
xcvc1 vc vdd sky130_fd_pr__cap_mim_m3_2 w=33.515 l=60.4
xcvc2 vc vdd sky130_fd_pr__cap_mim_m3_2 w=33.515 l=60.4
xcvc3 vc vdd sky130_fd_pr__cap_mim_m3_2 w=33.515 l=60.4
xcvc4 vc vdd sky130_fd_pr__cap_mim_m3_2 w=33.515 l=60.4

* sink bias: one unit into an nmos diode
xmob vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xmnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

* vp to vdd, cap2m on vp over the array and the met4 sheet on vdd: 4 x 5 pF
* 41.385 x 60.4 holds the value of a 50 um square, and four of them span the array's height
xcv1 vp vdd sky130_fd_pr__cap_mim_m3_2 w=41.385 l=60.4
xcv2 vp vdd sky130_fd_pr__cap_mim_m3_2 w=41.385 l=60.4
xcv3 vp vdd sky130_fd_pr__cap_mim_m3_2 w=41.385 l=60.4
xcv4 vp vdd sky130_fd_pr__cap_mim_m3_2 w=41.385 l=60.4

.ends krestel_mirror

.subckt krestel_startup vdd_su vss vss_su x vp vc run hold

* copy of the mirror unit's current, about 1/50 near the trip and 1/70 at 5 uA
* three 2/6.4 in series form a long channel, so that its drain voltage, far above the
* cascoded unit's, moves it less; the same 2/19.2 as six 4/6.4 with a quarter of the gate area,
* whose channel charge the copy's own 0.2 uA must move when vp falls, so that det trips 2 us sooner
xmcopy1 cp1 vp vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=2 l=6.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcopy2 cp2 vp cp1 vdd_su sky130_fd_pr__pfet_01v8 w=2 l=6.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcopy3 nd vp cp2 vdd_su sky130_fd_pr__pfet_01v8 w=2 l=6.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector mirror 1:3, 1/5 keeps the weak-inversion ratio of 0.42/2 with six times the gate area,
* so that mismatch spreads the 1:3 by about 6% per sigma instead of 20%, and nd still follows within 1 us
xmdiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdet1 det nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdet2 det nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdet3 det nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pull-up, twelve 0.5/15 in series
* the count and the 1:3 set the trip at 0.41 to 1.54 uA of mirror current at the three corners, 1.6 times the
* current that the core holds itself at (slow_cold) and a third of the running current (fast_hot); sixteen
* left 16% above the former once the 0.25 Mohm dividers raised it
* a single long device would do with fewer instances, but 0.42/20 and 1/10 stop ngspice at ss and -40 C
xmpu1 pu1 vss vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu2 pu2 vss pu1 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu3 pu3 vss pu2 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu4 pu4 vss pu3 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu5 pu5 vss pu4 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu6 pu6 vss pu5 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu7 pu7 vss pu6 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu8 pu8 vss pu7 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu9 pu9 vss pu8 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu10 pu10 vss pu9 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu11 pu11 vss pu10 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu12 det vss pu11 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 50 fF holds det at the supply during a fast ramp, while the pull-up is still too weak
* to beat the detector's subthreshold current, so that the injector acts before the supply reaches 1.62 V
xcdet det vdd_su sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* nand of det and run, minimum size, static current only while det crosses
* run low (standby) holds the injector off, because the detector then sees no current
* the series nfets are twice as wide, so that the trip stays that of the former 0.42/1 inverter
xminvp en det vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrunp en run vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn en det nr vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrunn nr run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* standby sets det high, so that the injector acts the moment run rises, however short the standby was
xmdetp det run vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector, two 2/1 switches and about 140 kohm, 4 to 8 uA into x, near mp_a's running current
* so that x rises to about its running level and no higher, because every volt that x overshoots
* comes back through the gate dividers' slow tail
* the second switch (skb) stops it with the vp sink, once the mirror carries half its running current
xminj ni en vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj2 ni2 skb ni vdd_su sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinj ni2 x vss sky130_fd_pr__res_high_po w=0.35 l=150

* inj = not en, high while the injector is on
xminjp inj en vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminjn inj en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vp sink: pulls vp down while the injector is on and a copy of the mirror sees less than about half its
* running current, so that 45 pF come down in about 1.3 us at tt and a running mirror is never dragged;
* with the vc sink it draws 32 to 38 uA through vss_su at tt
* copy 16/3.2, 2.5 uA at the running point, switched on by en so that no current flows while running
xmcs cs1 vp vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=16 l=3.2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcsw cs en cs1 vdd_su sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcs1 cs rcs1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrcs2 rcs1 rcs2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrcs3 rcs2 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
* sk = nor(cs, en): high while the injector is on and the copy's 0.7 Mohm drop stays below
* the nfet's threshold, and held hard low otherwise, so that the sink never leaks in standby
xmskp1 skp en vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmskp2 sk cs skp vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmskn1 sk cs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmskn2 sk en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmskbp skb sk vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmskbn skb sk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the sink, bounded by 30 kohm, returns through vss_su so that its current is measured
xmsk vp sk nsk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsk nsk vss_su vss sky130_fd_pr__res_high_po w=0.35 l=32
* vc sink on the same sk: the cascodes' 19 pF would otherwise come down from standby on the bias
* sink's 5 uA alone, 3 to 5 us after vp; 60 kohm takes vc to its running level with vp (0.48 against
* 0.49 V at tt), and the cascode bias diode lifts it back where the sink runs past
xmvs vc sk nvs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvs nvs vss_su vss sky130_fd_pr__res_high_po w=0.35 l=64

* release timers, each a res_high_po into a mim, reset by an nmos, so that no path draws current at rest
* ht rises about 3 us after the injector stops, the loop's recovery from the kick
xrht en ht1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht2 ht1 ht2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht3 ht2 ht3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht4 ht3 ht4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht5 ht4 ht5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht6 ht5 ht6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht7 ht6 ht7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrht8 ht7 ht vss sky130_fd_pr__res_high_po w=0.35 l=250
* cht and ckt1 .. ckt3 are cap_mim_m3_2 over the strips, 18.2 x 56.18 so that they fit the array's
* width with the area of the former 32 x 32
xcht ht vss sky130_fd_pr__cap_mim_m3_2 w=18.2 l=56.18
xmhtr ht inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kt rises about 8 us after the injector starts, if it has not stopped, so that a detector
* that never trips cannot hold the outputs off
xrkt inj kt1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt2 kt1 kt2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt3 kt2 kt3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt4 kt3 kt4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt5 kt4 kt5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt6 kt5 kt6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt7 kt6 kt7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrkt8 kt7 kt vss sky130_fd_pr__res_high_po w=0.35 l=250
xckt1 kt vss sky130_fd_pr__cap_mim_m3_2 w=18.2 l=56.18
xckt2 kt vss sky130_fd_pr__cap_mim_m3_2 w=18.2 l=56.18
xckt3 kt vss sky130_fd_pr__cap_mim_m3_2 w=18.2 l=56.18
xmktr kt en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold = nor(ht, kt): high from the kick until either timer runs out
xmhp1 hp ht vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhp2 hold kt hp vdd_su sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhn1 hold ht vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn2 hold kt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends krestel_startup

.subckt krestel_startup vdd_su vss x vp

* reference, about 50 nA
* a resistor sets it so that the trip does not rise with the supply
xmref pb pb vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 units of 0.5 Mohm
xrr1 pb rr1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr9 rr8 rr9 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr14 rr13 rr14 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr15 rr14 rr15 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr16 rr15 rr16 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr17 rr16 rr17 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr18 rr17 rr18 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr19 rr18 rr19 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr20 rr19 rr20 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr21 rr20 rr21 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr22 rr21 rr22 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr23 rr22 rr23 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr24 rr23 rr24 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr25 rr24 rr25 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr26 rr25 rr26 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr27 rr26 rr27 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr28 rr27 rr28 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr29 rr28 rr29 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr30 rr29 rr30 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr31 rr30 rr31 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrr32 rr31 vss vss sky130_fd_pr__res_high_po w=0.35 l=500

* pull-up on det, one unit
xmpu det pb vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider from x, ratio 33/41
* near the ratio of the core's divider a, so that the trip follows the operating x
* 20.5 Mohm bleeds about 0.04 uA from x
xrd1 x rd1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd8 rd7 dg vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd9 dg rd9 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd12 rd11 rd12 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd13 rd12 rd13 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd14 rd13 rd14 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd15 rd14 rd15 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd16 rd15 rd16 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd17 rd16 rd17 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd18 rd17 rd18 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd19 rd18 rd19 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd20 rd19 rd20 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd21 rd20 rd21 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd22 rd21 rd22 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd23 rd22 rd23 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd24 rd23 rd24 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd25 rd24 rd25 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd26 rd25 rd26 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd27 rd26 rd27 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd28 rd27 rd28 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd29 rd28 rd29 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd30 rd29 rd30 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd31 rd30 rd31 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd32 rd31 rd32 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd33 rd32 rd33 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd34 rd33 rd34 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd35 rd34 rd35 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd36 rd35 rd36 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd37 rd36 rd37 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd38 rd37 rd38 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd39 rd38 rd39 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd40 rd39 rd40 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrd41 rd40 vss vss sky130_fd_pr__res_high_po w=0.35 l=500

* divider compensation, same ratio
xcx dg x sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdg dg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* detector at an eighth of ma's density
* trips 80 to 93 mV below the operating x at centred codes
xmdet det dg vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost while tmr is low
* after a fast ramp a second unit lifts the trip closer to the operating x for about 25 us,
* so that x waits near its running value while mb discharges vp
* a slow ramp leaves tmr at the supply, so the boost never acts there
xmbst bs pb vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbsw det tmr bs vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer, one unit into 1.15 pF
xmtim tmr pb vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctim tmr vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* inverter
xminvp en det vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn en det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector into x, about 10 uA
xminj x en vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends krestel_startup

.subckt krestel_startup vdd_su vss x vp run

* copy of the mirror unit's current, about 1/50 near the trip and 1/70 at 5 uA
* six 4/6.4 in series form a long channel, so that its drain voltage, far above the
* cascoded unit's, moves it less
xmcopy1 cp1 vp vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy2 cp2 vp cp1 vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy3 cp3 vp cp2 vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy4 cp4 vp cp3 vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy5 cp5 vp cp4 vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy6 nd vp cp5 vdd_su sky130_fd_pr__pfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector mirror 1:3, small gates so that nd follows a copy current of a few tens of nA
xmdiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet1 det nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet2 det nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet3 det nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weak pull-up, sixteen 0.5/15 in series for 28 to 80 nA over the corners
* the count and the 1:3 set the trip at 0.38 to 1.42 uA of mirror current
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
xmpu12 pu12 vss pu11 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu13 pu13 vss pu12 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu14 pu14 vss pu13 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu15 pu15 vss pu14 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu16 det vss pu15 vdd_su sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* injector, 2/1 switch and about 23 kohm in series, 15 to 31 uA into x
* the resistor narrows the current's spread with the supply, because x driven far above its running
* value at 1.98 V excites the slow tail of the core's gate dividers
xminj ni en vdd_su vdd_su sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinj ni x vss sky130_fd_pr__res_high_po w=0.35 l=24

.ends krestel_startup

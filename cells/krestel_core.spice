* krestel_core: beta-multiplier core with resistive two-input gates

.subckt krestel_core x vp sb tap vss

* ma: one unit, gate from divider a
xma x ga vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mb: k = 4 units, gate from divider b, source on r1
* equal l to ma so that the threshold term cancels to first order
xmb1 vp gb sb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmb2 vp gb sb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmb3 vp gb sb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmb4 vp gb sb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* divider a: 11 units x to ga, 21 units ga to tap, a_a = 21/32
* 0.25 Mohm units: each divider relaxes after a step of x through 0.45 to 1.7 Mohm, half the time of
* 0.5 Mohm units, for about 0.06 uA of bleed from x each, carried in the model; a quarter of the time
* would move the tap by six tc codes and put the trimmed codes near code 0
xra1 x ra1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra10 ra9 ra10 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra11 ra10 ga vss sky130_fd_pr__res_high_po w=0.35 l=250
xra12 ga ra12 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra13 ra12 ra13 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra14 ra13 ra14 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra15 ra14 ra15 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra16 ra15 ra16 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra17 ra16 ra17 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra18 ra17 ra18 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra19 ra18 ra19 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra20 ra19 ra20 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra21 ra20 ra21 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra22 ra21 ra22 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra23 ra22 ra23 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra24 ra23 ra24 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra25 ra24 ra25 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra26 ra25 ra26 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra27 ra26 ra27 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra28 ra27 ra28 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra29 ra28 ra29 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra30 ra29 ra30 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra31 ra30 ra31 vss sky130_fd_pr__res_high_po w=0.35 l=250
xra32 ra31 tap vss sky130_fd_pr__res_high_po w=0.35 l=250

* divider b: 2 units x to gb, 30 units gb to tap, a_b = 30/32
xrb1 x rb1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb2 rb1 gb vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb3 gb rb3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb20 rb19 rb20 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb21 rb20 rb21 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb22 rb21 rb22 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb23 rb22 rb23 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb24 rb23 rb24 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb25 rb24 rb25 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb26 rb25 rb26 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb27 rb26 rb27 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb28 rb27 rb28 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb29 rb28 rb29 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb30 rb29 rb30 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb31 rb30 rb31 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb32 rb31 tap vss sky130_fd_pr__res_high_po w=0.35 l=250

* capacitive inputs, x to each gate, as in the floating-gate original
* they hold each divider's ratio above its pole, where ma would otherwise look inductive
* each gate's step ratio from x matches its dc transfer a + (1 - a)t with the gate capacitance at the
* running point, so that a wake leaves no slow tail: about 14 pF on gb in two halves, since sb bootstraps
* mb's gates, and 1.2 pF on ga, set by the wake at the three corners (1.6 pF left ga 3 mV high and the
* wake at 14 us at tt)
* cap_mim_m3_2 over the divider array with x on the met4 plate that faces it, each shaped to the
* array with the area of the 24 x 24 or 63 x 56 um capm it replaces (cgb 4 um narrower to leave
* room for ga's line beside it)
xcga ga x sky130_fd_pr__cap_mim_m3_2 w=52 l=11.03
xcgb1 gb x sky130_fd_pr__cap_mim_m3_2 w=48 l=73.49
xcgb2 gb x sky130_fd_pr__cap_mim_m3_2 w=48 l=73.49

.ends krestel_core

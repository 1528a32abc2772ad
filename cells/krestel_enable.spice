* krestel_enable: standby and output gating, static cmos on vdd

.subckt krestel_enable vdd vss ena en0 en1 en2 en3 vp x run stby off0 off1 off2 off3 hold

* l = 0.5 everywhere keeps the off devices' leakage at 85 C far below the standby figure
* stby = not ena, run = ena buffered
xmsp stby ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn stby ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp run stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrn run stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* go = nor(stby, hold): the outputs run only with ena high and the start-up's hold released
xmgp1 gp stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgp2 go hold gp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn1 go stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn2 go hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off_i = nand(go, en_i), high steers output i away, and every output in standby
* the nand drives the steering gate through 230 kohm and 2 pF, so that its edges take about 1 us
* a fast edge moves the cascode's channel charge into vc and vp within a few ns, which took the
* other outputs 7% off at slow_cold; spread over 1 us it moves them about 1%
* co0 .. co3 are cap_mim_m3_2 over the block's own strips, 19.5 x 52.45 so that they fit its 22 um
* width with the area of the former 32 x 32
xmo0pa sw0 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo0pb sw0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo0na sw0 en0 o0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo0nb o0 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xro0 sw0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=250
xco0 off0 vss sky130_fd_pr__cap_mim_m3_2 w=19.5 l=52.45
xmo1pa sw1 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo1pb sw1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo1na sw1 en1 o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo1nb o1 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xro1 sw1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xco1 off1 vss sky130_fd_pr__cap_mim_m3_2 w=19.5 l=52.45
xmo2pa sw2 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2pb sw2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2na sw2 en2 o2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2nb o2 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xro2 sw2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xco2 off2 vss sky130_fd_pr__cap_mim_m3_2 w=19.5 l=52.45
xmo3pa sw3 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo3pb sw3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo3na sw3 en3 o3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo3nb o3 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xro3 sw3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xco3 off3 vss sky130_fd_pr__cap_mim_m3_2 w=19.5 l=52.45

* standby switches: vp to vdd turns off every mirror unit, the start-up copy and the cascode-bias sink,
* x to vss turns off ma, mb, both dividers and the tc string
* their junctions face vdd (vp) and vss (x), where they add to the ripple and damping capacitors
xmvp vp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx x stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends krestel_enable

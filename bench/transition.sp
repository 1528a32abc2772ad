krestel_bias transition: one wake after running, with the inner nodes that set its phases
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

* the fixture's parts at top level, so that the inner nets are probed as xdut.block.net
* running from a 10 us ramp, ena low from 40 to 100 us
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
xpins vdd tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 trim_pins tc={trimmed_tc} r1={trimmed_r1}
+ tc_next={trimmed_tc} r1_next={trimmed_r1} t_step=1
xena vdd ena mode_pin low=40u high=100u
xdut vdd vdd 0 iout0 iout1 iout2 iout3 tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 ena vdd vdd vdd vdd 0 krestel_bias
vs0 iout0 l0 0
vs1 iout1 l1 0
vs2 iout2 l2 0
vs3 iout3 l3 0
xl0 l0 0 load_lna
xl1 l1 0 load_mixer
xl2 l2 0 load_vco
xl3 l3 0 load_lobuf

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(xdut.x) v(xdut.vp) v(xdut.vc) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.tap)
+ v(xdut.xstartup.det) v(xdut.xstartup.en) v(xdut.xstartup.sk) v(xdut.hold) v(xdut.off0)
+ i(vs0) i(vs1) i(vs2) i(vs3)
tran 20n 130u 0 20n
let supply = v(vdd)
let xnode = v(xdut.x)
let vp = v(xdut.vp)
let vc = v(xdut.vc)
let ga = v(xdut.xcore.ga)
let gb = v(xdut.xcore.gb)
let tap = v(xdut.tap)
let det = v(xdut.xstartup.det)
let en = v(xdut.xstartup.en)
let sk = v(xdut.xstartup.sk)
let hold = v(xdut.hold)
let off0 = v(xdut.off0)
let out0 = i(vs0)
let out1 = i(vs1)
let out2 = i(vs2)
let out3 = i(vs3)
wrdata transition.dat supply xnode vp vc ga gb tap det en sk hold off0 out0 out1 out2 out3
.endc
.end

krestel_bias compliance: iout0 swept from 0 V to the supply at trimmed codes, the others on their loads
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

vsup sup 0 {vdd}
rsup sup vdd 1
xpins vdd tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 trim_pins tc={trimmed_tc} r1={trimmed_r1}
+ tc_next={trimmed_tc} r1_next={trimmed_r1} t_step=1
xdut vdd vdd 0 iout0 iout1 iout2 iout3 tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 vdd vdd vdd vdd vdd 0 krestel_bias
vs0 iout0 out0 0
* the output swept as a fraction of the supply, which a .control line cannot read as a parameter
vfraction fraction 0 0.4
bout out0 0 v = {vdd} * v(fraction)
vs1 iout1 l1 0
vs2 iout2 l2 0
vs3 iout3 l3 0
xl1 l1 0 load_mixer
xl2 l2 0 load_vco
xl3 l3 0 load_lobuf

* the running state, which a current floor in the post tells from the zero-current one
.nodeset v(xdut.vp)={vdd - 1.1} v(xdut.x)=0.8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vfraction 0 1 0.0025
let vout = v(out0)
let supply = v(sup)
let iout0 = i(vs0)
let iout1 = i(vs1)
wrdata compliance.dat vout supply iout0 iout1
.endc
.end

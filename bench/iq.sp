krestel_bias iq: supply current less the four outputs, after start-up
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

vsup sup 0 pwl(0 0 10u {vdd})
xf sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsup) i(v.xf.vs0) i(v.xf.vs1) i(v.xf.vs2) i(v.xf.vs3)
tran 100n 120u 80u 100n
let supply = -i(vsup)
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata iq.dat supply iout0 iout1 iout2 iout3
.endc
.end

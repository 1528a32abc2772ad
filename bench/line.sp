krestel_bias line: start-up at 1.62 V, then a slow supply sweep to 1.98 V
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

* 10 us ramp to 1.62 V, settle, then 0.36 V over 400 us
vsup sup 0 pwl(0 0 10u 1.62 100u 1.62 500u 1.98)
xf sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(sup) i(v.xf.vs0) i(v.xf.vs1) i(v.xf.vs2) i(v.xf.vs3)
tran 1u 500u 100u 1u
let supply = v(sup)
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata line.dat supply iout0 iout1 iout2 iout3
.endc
.end

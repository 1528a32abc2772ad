krestel_bias mismatch: one mismatch sample, centred codes, outputs at 100 us
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vsup sup 0 pwl(0 0 10u {vdd})
xf sup krestel_fixture tc=16 r1=16

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(v.xf.vs0) i(v.xf.vs1) i(v.xf.vs2) i(v.xf.vs3)
tran 100n 100u
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata mismatch.dat iout0 iout1 iout2 iout3
.endc
.end

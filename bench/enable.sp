krestel_bias enable: each output switched off for 10 us in turn while the others run
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

vsup sup 0 pwl(0 0 10u {vdd})
xf sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1}
+ en0_low=50u en0_high=60u en1_low=70u en1_high=80u en2_low=90u en2_high=100u en3_low=110u en3_high=120u

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsup) i(v.xf.vs0) i(v.xf.vs1) i(v.xf.vs2) i(v.xf.vs3)
tran 20n 131u 0 20n
let supply = -i(vsup)
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata enable.dat supply iout0 iout1 iout2 iout3
.endc
.end

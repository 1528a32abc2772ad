krestel_bias wake_codes: ena low from the start of the 10 us ramp, wake at 60 us at the code extremes
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vsup sup 0 pwl(0 0 10u {vdd})
xw0 sup krestel_fixture tc=0 r1=0 ena_low=-1 ena_high=60u
xw1 sup krestel_fixture tc=0 r1=31 ena_low=-1 ena_high=60u
xw2 sup krestel_fixture tc=31 r1=0 ena_low=-1 ena_high=60u
xw3 sup krestel_fixture tc=31 r1=31 ena_low=-1 ena_high=60u

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(v.xw0.vs0) i(v.xw0.vs1) i(v.xw0.vs2) i(v.xw0.vs3) i(v.xw1.vs0) i(v.xw1.vs1) i(v.xw1.vs2) i(v.xw1.vs3)
+ i(v.xw2.vs0) i(v.xw2.vs1) i(v.xw2.vs2) i(v.xw2.vs3) i(v.xw3.vs0) i(v.xw3.vs1) i(v.xw3.vs2) i(v.xw3.vs3)
tran 100n 160u 0 100n
let w0out0 = i(v.xw0.vs0)
let w0out1 = i(v.xw0.vs1)
let w0out2 = i(v.xw0.vs2)
let w0out3 = i(v.xw0.vs3)
let w1out0 = i(v.xw1.vs0)
let w1out1 = i(v.xw1.vs1)
let w1out2 = i(v.xw1.vs2)
let w1out3 = i(v.xw1.vs3)
let w2out0 = i(v.xw2.vs0)
let w2out1 = i(v.xw2.vs1)
let w2out2 = i(v.xw2.vs2)
let w2out3 = i(v.xw2.vs3)
let w3out0 = i(v.xw3.vs0)
let w3out1 = i(v.xw3.vs1)
let w3out2 = i(v.xw3.vs2)
let w3out3 = i(v.xw3.vs3)
wrdata wake_codes.dat w0out0 w0out1 w0out2 w0out3 w1out0 w1out1 w1out2 w1out3 w2out0 w2out1 w2out2 w2out3 w3out0 w3out1 w3out2 w3out3
.endc
.end

krestel_bias pulse: ena low for 20 ns, 200 ns, 2 us and 20 us while running
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

vsup sup 0 pwl(0 0 10u {vdd})
xp0 sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=40u ena_high=40.02u
xp1 sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=40u ena_high=40.2u
xp2 sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=40u ena_high=42u
xp3 sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=40u ena_high=60u

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(v.xp0.vs0) i(v.xp0.vs1) i(v.xp0.vs2) i(v.xp0.vs3) i(v.xp1.vs0) i(v.xp1.vs1) i(v.xp1.vs2) i(v.xp1.vs3)
+ i(v.xp2.vs0) i(v.xp2.vs1) i(v.xp2.vs2) i(v.xp2.vs3) i(v.xp3.vs0) i(v.xp3.vs1) i(v.xp3.vs2) i(v.xp3.vs3)
tran 100n 100u 0 100n
let p0out0 = i(v.xp0.vs0)
let p0out1 = i(v.xp0.vs1)
let p0out2 = i(v.xp0.vs2)
let p0out3 = i(v.xp0.vs3)
let p1out0 = i(v.xp1.vs0)
let p1out1 = i(v.xp1.vs1)
let p1out2 = i(v.xp1.vs2)
let p1out3 = i(v.xp1.vs3)
let p2out0 = i(v.xp2.vs0)
let p2out1 = i(v.xp2.vs1)
let p2out2 = i(v.xp2.vs2)
let p2out3 = i(v.xp2.vs3)
let p3out0 = i(v.xp3.vs0)
let p3out1 = i(v.xp3.vs1)
let p3out2 = i(v.xp3.vs2)
let p3out3 = i(v.xp3.vs3)
wrdata pulse.dat p0out0 p0out1 p0out2 p0out3 p1out0 p1out1 p1out2 p1out3 p2out0 p2out1 p2out2 p2out3 p3out0 p3out1 p3out2 p3out3
.endc
.end

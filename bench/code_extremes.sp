krestel_bias codes: start at the code extremes, then step the pins while running
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vsup sup 0 pwl(0 0 10u {vdd})
xc0 sup krestel_fixture tc=0 r1=0 tc_next=31 r1_next=31 t_step=50u
xc1 sup krestel_fixture tc=31 r1=31 tc_next=0 r1_next=0 t_step=50u
xc2 sup krestel_fixture tc=0 r1=31 tc_next=31 r1_next=0 t_step=50u
xc3 sup krestel_fixture tc=31 r1=0 tc_next=0 r1_next=31 t_step=50u
xc4 sup krestel_fixture tc=16 r1=16 tc_next=0 r1_next=0 t_step=50u

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(sup) i(v.xc0.vsu) i(v.xc0.vssu) i(v.xc0.vs0) i(v.xc0.vs1) i(v.xc0.vs2) i(v.xc0.vs3)
save i(v.xc1.vsu) i(v.xc1.vssu) i(v.xc1.vs0) i(v.xc1.vs1) i(v.xc1.vs2) i(v.xc1.vs3)
save i(v.xc2.vsu) i(v.xc2.vssu) i(v.xc2.vs0) i(v.xc2.vs1) i(v.xc2.vs2) i(v.xc2.vs3)
save i(v.xc3.vsu) i(v.xc3.vssu) i(v.xc3.vs0) i(v.xc3.vs1) i(v.xc3.vs2) i(v.xc3.vs3)
save i(v.xc4.vsu) i(v.xc4.vssu) i(v.xc4.vs0) i(v.xc4.vs1) i(v.xc4.vs2) i(v.xc4.vs3)
tran 100n 120u 0 100n
let supply = v(sup)
let branch0 = i(v.xc0.vsu) + i(v.xc0.vssu)
let c0out0 = i(v.xc0.vs0)
let c0out1 = i(v.xc0.vs1)
let c0out2 = i(v.xc0.vs2)
let c0out3 = i(v.xc0.vs3)
let branch1 = i(v.xc1.vsu) + i(v.xc1.vssu)
let c1out0 = i(v.xc1.vs0)
let c1out1 = i(v.xc1.vs1)
let c1out2 = i(v.xc1.vs2)
let c1out3 = i(v.xc1.vs3)
let branch2 = i(v.xc2.vsu) + i(v.xc2.vssu)
let c2out0 = i(v.xc2.vs0)
let c2out1 = i(v.xc2.vs1)
let c2out2 = i(v.xc2.vs2)
let c2out3 = i(v.xc2.vs3)
let branch3 = i(v.xc3.vsu) + i(v.xc3.vssu)
let c3out0 = i(v.xc3.vs0)
let c3out1 = i(v.xc3.vs1)
let c3out2 = i(v.xc3.vs2)
let c3out3 = i(v.xc3.vs3)
let branch4 = i(v.xc4.vsu) + i(v.xc4.vssu)
let c4out0 = i(v.xc4.vs0)
let c4out1 = i(v.xc4.vs1)
let c4out2 = i(v.xc4.vs2)
let c4out3 = i(v.xc4.vs3)
wrdata codes.dat supply branch0 c0out0 c0out1 c0out2 c0out3 branch1 c1out0 c1out1 c1out2 c1out3 branch2 c2out0 c2out1 c2out2 c2out3 branch3 c3out0 c3out1 c3out2 c3out3 branch4 c4out0 c4out1 c4out2 c4out3
.endc
.end

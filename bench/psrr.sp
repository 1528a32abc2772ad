krestel_bias psrr: ripple on vdd and vdd_su at 1 MHz, trimmed codes
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

* the ripple reaches vdd_su and every high trim pin too
vsup sup 0 dc {vdd} ac 1
xf sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1}

.nodeset v(xf.xdut.vp)={vdd-1.1} v(xf.xdut.x)=0.8

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata psrr_op.dat iout0 iout1 iout2 iout3

ac dec 10 1k 100meg
let supply = abs(v(xf.vdd))
let ripple0 = abs(i(v.xf.vs0))
let ripple1 = abs(i(v.xf.vs1))
let ripple2 = abs(i(v.xf.vs2))
let ripple3 = abs(i(v.xf.vs3))
wrdata psrr.dat supply ripple0 ripple1 ripple2 ripple3
.endc
.end

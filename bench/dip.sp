krestel_bias dip: the supply falls to 0.8 V and to 0 V for 20 us while running, then comes back
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

* both dips stop the core at every corner; each comes back at the 10 us ramp's slope
vsupa supa 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0.8 61u 0.8 {61u + 10u * (vdd - 0.8) / vdd} {vdd})
xa supa krestel_fixture tc={trimmed_tc} r1={trimmed_r1}
vsupb supb 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 61u 0 71u {vdd})
xb supb krestel_fixture tc={trimmed_tc} r1={trimmed_r1}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(supa) v(supb) i(v.xa.vs0) i(v.xa.vs1) i(v.xa.vs2) i(v.xa.vs3) i(v.xb.vs0) i(v.xb.vs1) i(v.xb.vs2) i(v.xb.vs3)
tran 100n 110u 0 100n
let asupply = v(supa)
let bsupply = v(supb)
let aout0 = i(v.xa.vs0)
let aout1 = i(v.xa.vs1)
let aout2 = i(v.xa.vs2)
let aout3 = i(v.xa.vs3)
let bout0 = i(v.xb.vs0)
let bout1 = i(v.xb.vs1)
let bout2 = i(v.xb.vs2)
let bout3 = i(v.xb.vs3)
wrdata dip.dat asupply bsupply aout0 aout1 aout2 aout3 bout0 bout1 bout2 bout3
.endc
.end

krestel_bias standby: ena low after running and from power-up, then the wake
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

* a: running, ena low from 40 to 100 us; b: ena low from the start of the 10 us ramp until 100 us
vsupa supa 0 pwl(0 0 10u {vdd})
xa supa krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=40u ena_high=100u
vsupb supb 0 pwl(0 0 10u {vdd})
xb supb krestel_fixture tc={trimmed_tc} r1={trimmed_r1} ena_low=-1 ena_high=100u

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsupa) i(vsupb) i(v.xa.vsu) i(v.xb.vsu) i(v.xa.vssu) i(v.xb.vssu) i(v.xa.vs0) i(v.xa.vs1) i(v.xa.vs2) i(v.xa.vs3)
+ i(v.xb.vs0) i(v.xb.vs1) i(v.xb.vs2) i(v.xb.vs3)
tran 100n 140u 0 100n
let asupply = -i(vsupa)
let bsupply = -i(vsupb)
let abranch = i(v.xa.vsu) + i(v.xa.vssu)
let bbranch = i(v.xb.vsu) + i(v.xb.vssu)
let aout0 = i(v.xa.vs0)
let aout1 = i(v.xa.vs1)
let aout2 = i(v.xa.vs2)
let aout3 = i(v.xa.vs3)
let bout0 = i(v.xb.vs0)
let bout1 = i(v.xb.vs1)
let bout2 = i(v.xb.vs2)
let bout3 = i(v.xb.vs3)
wrdata standby.dat asupply bsupply abranch bbranch aout0 aout1 aout2 aout3 bout0 bout1 bout2 bout3
.endc
.end

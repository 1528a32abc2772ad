krestel_bias startup: 10 us and 1 ms supply ramps, start-up branch current (vdd_su and vss_su)
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vrampf supf 0 pwl(0 0 10u {vdd})
xff supf krestel_fixture tc=16 r1=16
vramps sups 0 pwl(0 0 1m {vdd})
xfs sups krestel_fixture tc=16 r1=16

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(supf) v(sups) i(v.xff.vs0) i(v.xff.vs1) i(v.xff.vs2) i(v.xff.vs3) i(v.xfs.vs0) i(v.xfs.vs1) i(v.xfs.vs2) i(v.xfs.vs3) i(v.xff.vsu) i(v.xfs.vsu) i(v.xff.vssu) i(v.xfs.vssu)
tran 100n 1.2m 0 100n
let fout0 = i(v.xff.vs0)
let fout1 = i(v.xff.vs1)
let fout2 = i(v.xff.vs2)
let fout3 = i(v.xff.vs3)
let sout0 = i(v.xfs.vs0)
let sout1 = i(v.xfs.vs1)
let sout2 = i(v.xfs.vs2)
let sout3 = i(v.xfs.vs3)
let fbranch = i(v.xff.vsu) + i(v.xff.vssu)
let sbranch = i(v.xfs.vsu) + i(v.xfs.vssu)
let fsupply = v(supf)
let ssupply = v(sups)
wrdata startup.dat fsupply ssupply fout0 fout1 fout2 fout3 sout0 sout1 sout2 sout3 fbranch sbranch
.endc
.end

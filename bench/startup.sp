krestel_bias startup: 10 us and 1 ms supply ramps, start-up branch current, detector trip current
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vrampf supf 0 pwl(0 0 10u {vdd})
xff supf krestel_fixture tc=16 r1=16
vramps sups 0 pwl(0 0 1m {vdd})
xfs sups krestel_fixture tc=16 r1=16

* trip against the core's equilibria: the core with x forced, mb's current through vmb,
* and a start-up block on the same vp with its own x held at a running level
vdc vddc 0 {vdd}
xpinsc vddc ctc4 ctc3 ctc2 ctc1 ctc0 cr14 cr13 cr12 cr11 cr10 trim_pins tc=16 r1=16
xcorec xc vpb sbc tapc 0 krestel_core
vmb vpc vpb 0
xtrimc vddc 0 xc sbc tapc ctc4 ctc3 ctc2 ctc1 ctc0 cr14 cr13 cr12 cr11 cr10 0 krestel_trim
xmirrorc vddc 0 vpc xc cout0 cout1 cout2 cout3 0 0 0 0 krestel_mirror
xlc0 cout0 0 load_lna
xlc1 cout1 0 load_mixer
xlc2 cout2 0 load_vco
xlc3 cout3 0 load_lobuf
vxc xc 0 0.8
xstartupc vddc 0 xs vpc vddc krestel_startup
vxs xs 0 0.8

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(supf) v(sups) i(v.xff.vs0) i(v.xff.vs1) i(v.xff.vs2) i(v.xff.vs3) i(v.xfs.vs0) i(v.xfs.vs1) i(v.xfs.vs2) i(v.xfs.vs3) i(v.xff.vsu) i(v.xfs.vsu)
tran 100n 1.2m 0 100n
let fout0 = i(v.xff.vs0)
let fout1 = i(v.xff.vs1)
let fout2 = i(v.xff.vs2)
let fout3 = i(v.xff.vs3)
let sout0 = i(v.xfs.vs0)
let sout1 = i(v.xfs.vs1)
let sout2 = i(v.xfs.vs2)
let sout3 = i(v.xfs.vs3)
let fbranch = i(v.xff.vsu)
let sbranch = i(v.xfs.vsu)
let fsupply = v(supf)
let ssupply = v(sups)
wrdata startup.dat fsupply ssupply fout0 fout1 fout2 fout3 sout0 sout1 sout2 sout3 fbranch sbranch

save i(vxc) i(vmb) v(xstartupc.en) v(vddc)
dc vxc 0.2 1.1 2m
let core_net = i(vxc)
let core_current = i(vmb)
let enable = v(xstartupc.en)
let supply = v(vddc)
wrdata startup_core.dat core_net core_current enable supply
.endc
.end

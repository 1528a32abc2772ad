krestel_bias trip: the start-up detector's trip against the core's equilibria, x forced
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

* the core with x forced, mb's current through vmb, and a start-up block on the same vp with its own x
* held at a running level; its vss_su and vc float on 1 Tohm, because the sinks act only during the kick and
* here would add their current to the equilibria that the trip is judged against, or join vp to vc
vdc vddc 0 {vdd}
xpinsc vddc ctc4 ctc3 ctc2 ctc1 ctc0 cr14 cr13 cr12 cr11 cr10 trim_pins tc=16 r1=16
xcorec xc vpb sbc tapc 0 krestel_core
vmb vpc vpb 0
xtrimc vddc 0 xc sbc tapc ctc4 ctc3 ctc2 ctc1 ctc0 cr14 cr13 cr12 cr11 cr10 0 krestel_trim
xmirrorc vddc 0 vpc vcc xc cout0 cout1 cout2 cout3 0 0 0 0 krestel_mirror
xlc0 cout0 0 load_lna
xlc1 cout1 0 load_mixer
xlc2 cout2 0 load_vco
xlc3 cout3 0 load_lobuf
vxc xc 0 0.8
xstartupc vddc 0 vssuc xs vpc vcs vddc holdc krestel_startup
rvssuc vssuc 0 1T
rvcs vcs 0 1T
vxs xs 0 0.8

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vxc) i(vmb) v(xstartupc.en) v(vddc)
dc vxc 0.02 1.1 2m
let core_net = i(vxc)
let core_current = i(vmb)
let enable = v(xstartupc.en)
let supply = v(vddc)
wrdata startup_core.dat core_net core_current enable supply
.endc
.end

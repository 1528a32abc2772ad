krestel_startup alone: branch current while running, injector current with the mirror off

* vc on each start-up's own supply: the vc sink is off while running, and with the mirror off
* its current, like the vp sink's, shows in off_branch
* running: vp from one 64/6.4 mirror unit at 5 uA on its own supply, x held at 0.8 V
vsur sur 0 {vdd}
xrun sur 0 0 xr vpr sur sur holdr krestel_startup
vxr xr 0 0.8
vunit unit 0 {vdd}
xunit vpr vpr unit unit sky130_fd_pr__pfet_01v8 w=64 l=6.4 ad=18.6 as=18.6 pd=128.6 ps=128.6
iunit vpr 0 5u

* mirror off: vp at vdd_su, so the detector sees no current and the injector turns on
vsuo suo 0 {vdd}
xoff suo 0 0 xo suo suo suo holdo krestel_startup
vxo xo 0 0.8

* the kit's own two 2/1 pfets with their gates on vss and 0.35/150 resistor give the expected injector current
vsuk suk 0 {vdd}
xswitch nk 0 suk suk sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch2 nk2 0 nk suk sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xres nk2 xk 0 sky130_fd_pr__res_high_po w=0.35 l=150
vxk xk 0 0.8

.control
set num_threads=1
op
let branch = -i(vsur) * 1e6
let vsg = v(unit) - v(vpr)
let injector = i(vxo) * 1e6
let expected = i(vxk) * 1e6
let error = 100 * abs(injector / expected - 1)
let off_branch = -i(vsuo) * 1e6
echo "vsg_v = $&vsg"
echo "branch_ua = $&branch"
echo "injector_ua = $&injector"
echo "injector_err_pct = $&error"
echo "off_branch_ua = $&off_branch"
.endc
.end

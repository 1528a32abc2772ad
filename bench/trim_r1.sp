krestel_trim r1: resistance at codes 0, 16 and 31 against its units and switches

* each copy of the network has its own code; vdd sits at sb's voltage so that the feed-forward carries nothing
vvdd vdd 0 0.17
vx x 0 0.8
vhigh high 0 {vdd}
vsb0 sb0 0 0.17
vsb16 sb16 0 0.17
vsb31 sb31 0 0.17
xcode0 vdd 0 x sb0 tap0 0 0 0 0 0 0 0 0 0 0 0 krestel_trim
xcode16 vdd 0 x sb16 tap16 0 0 0 0 0 high 0 0 0 0 0 krestel_trim
xcode31 vdd 0 x sb31 tap31 0 0 0 0 0 high high high high high 0 krestel_trim

* the kit's own unit and switch give the reference
vunit unit 0 0.17
xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=8.8
vdrain drain 0 1m
xswitch drain high 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
op
let r_unit = 0.17 / -i(vunit)
let r_switch = 1m / -i(vdrain)
let r0 = 0.17 / -i(vsb0)
let r16 = 0.17 / -i(vsb16)
let r31 = 0.17 / -i(vsb31)

* 18.25 units with every segment in, code 16 shorts the 4-unit segment, code 31 all five
let err0 = 100 * abs(r0 / (18.25 * r_unit) - 1)
let err16 = 100 * abs(r16 / (14.25 * r_unit + r_switch) - 1)
let err31 = 100 * abs(r31 / (10.5 * r_unit + 5 * r_switch) - 1)
let worst = err0
if err16 > worst
  let worst = err16
end
if err31 > worst
  let worst = err31
end
let r0_k = r0 / 1k
let r16_k = r16 / 1k
let r31_k = r31 / 1k
echo "r1_code0_kohm = $&r0_k"
echo "r1_code16_kohm = $&r16_k"
echo "r1_code31_kohm = $&r31_k"
echo "unit_ohm = $&r_unit"
echo "switch_ohm = $&r_switch"
echo "r1_err_pct = $&worst"
.endc
.end

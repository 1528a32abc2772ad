* krestel_fixture: the reference as every deck sees it
* supply through 1 ohm, vdd_su and vss_su through their own ammeters (vsu, vssu), trim pins through 2 kohm,
* each output into its radio bias-node model behind a 0 V sense source (vs0..vs3)
* the pins switch from tc/r1 to tc_next/r1_next at t_step with a 1 ns edge
* ena and en0..en3 are high but from <pin>_low to <pin>_high, with 1 ns edges

.subckt krestel_fixture sup tc=16 r1=16 tc_next=-1 r1_next=-1 t_step=1
+ ena_low=1 ena_high=2 en0_low=1 en0_high=2 en1_low=1 en1_high=2 en2_low=1 en2_high=2 en3_low=1 en3_high=2
rsup sup vdd 1
vsu vdd vdd_su 0
vssu vss_su 0 0
xpins vdd tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 trim_pins tc={tc} r1={r1}
+ tc_next={tc_next < 0 ? tc : tc_next} r1_next={r1_next < 0 ? r1 : r1_next} t_step={t_step}
xena vdd ena mode_pin low={ena_low} high={ena_high}
xen0 vdd en0 mode_pin low={en0_low} high={en0_high}
xen1 vdd en1 mode_pin low={en1_low} high={en1_high}
xen2 vdd en2 mode_pin low={en2_low} high={en2_high}
xen3 vdd en3 mode_pin low={en3_low} high={en3_high}
xdut vdd vdd_su 0 iout0 iout1 iout2 iout3 tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 ena en0 en1 en2 en3 vss_su krestel_bias
vs0 iout0 l0 0
vs1 iout1 l1 0
vs2 iout2 l2 0
vs3 iout3 l3 0
xl0 l0 0 load_lna
xl1 l1 0 load_mixer
xl2 l2 0 load_vco
xl3 l3 0 load_lobuf
.ends krestel_fixture

.subckt trim_pins vdd tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 tc=16 r1=16 tc_next=16 r1_next=16 t_step=1
xtc4 vdd tc4 pin bit={floor(tc / 16)} next={floor(tc_next / 16)} t_step={t_step}
xtc3 vdd tc3 pin bit={floor(tc / 8) - 2 * floor(tc / 16)} next={floor(tc_next / 8) - 2 * floor(tc_next / 16)} t_step={t_step}
xtc2 vdd tc2 pin bit={floor(tc / 4) - 2 * floor(tc / 8)} next={floor(tc_next / 4) - 2 * floor(tc_next / 8)} t_step={t_step}
xtc1 vdd tc1 pin bit={floor(tc / 2) - 2 * floor(tc / 4)} next={floor(tc_next / 2) - 2 * floor(tc_next / 4)} t_step={t_step}
xtc0 vdd tc0 pin bit={tc - 2 * floor(tc / 2)} next={tc_next - 2 * floor(tc_next / 2)} t_step={t_step}
xr14 vdd r14 pin bit={floor(r1 / 16)} next={floor(r1_next / 16)} t_step={t_step}
xr13 vdd r13 pin bit={floor(r1 / 8) - 2 * floor(r1 / 16)} next={floor(r1_next / 8) - 2 * floor(r1_next / 16)} t_step={t_step}
xr12 vdd r12 pin bit={floor(r1 / 4) - 2 * floor(r1 / 8)} next={floor(r1_next / 4) - 2 * floor(r1_next / 8)} t_step={t_step}
xr11 vdd r11 pin bit={floor(r1 / 2) - 2 * floor(r1 / 4)} next={floor(r1_next / 2) - 2 * floor(r1_next / 4)} t_step={t_step}
xr10 vdd r10 pin bit={r1 - 2 * floor(r1 / 2)} next={r1_next - 2 * floor(r1_next / 2)} t_step={t_step}
.ends trim_pins

* a trim-register output: its level follows vdd, so supply ripple reaches the pin too
.subckt pin vdd out bit=0 next=0 t_step=1
bdrive drive 0 v = v(vdd) * ({bit} + ({next} - {bit}) * min(max((time - {t_step}) / 1n, 0), 1))
rout drive out 2k
.ends pin

* a power controller's output: low from t = low to t = high (a low at or before 0 holds it low from the start)
* the pwl gives the simulator breakpoints at both edges, so that a 20 ns pulse is never stepped over
.subckt mode_pin vdd out low=1 high=2
vlevel level 0 pwl(0 {low > 0 ? 1 : 0} {max(low, 1n)} {low > 0 ? 1 : 0} {max(low, 1n) + 1n} 0 {high} 0 {high + 1n} 1)
bdrive drive 0 v = v(vdd) * v(level)
rout drive out 2k
.ends mode_pin

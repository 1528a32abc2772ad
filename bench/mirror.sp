krestel_mirror ratio: 5 uA into the vp diode, x and outputs held at 0.8 V
xdut vdd 0 vp vc x iout0 iout1 iout2 iout3 0 0 0 0 krestel_mirror

vsup sup 0 {vdd}
rsup sup vdd 1

* the core's sink: 5 uA with a high output resistance, behind a sense source
vsin vp vin 0
iin vin 0 5u
rin vin 0 1g

vsx x 0 0.8
vs0 iout0 0 0.8
vs1 iout1 0 0.8
vs2 iout2 0 0.8
vs3 iout3 0 0.8

.control
op
let iin = i(vsin)
let e0 = abs(i(vs0) / (2 * iin) - 1) * 100
let e1 = abs(i(vs1) / (2 * iin) - 1) * 100
let e2 = abs(i(vs2) / (2 * iin) - 1) * 100
let e3 = abs(i(vs3) / (2 * iin) - 1) * 100
let worst01 = e0 + (e1 - e0) * (e1 gt e0)
let worst23 = e2 + (e3 - e2) * (e3 gt e2)
let worst = worst01 + (worst23 - worst01) * (worst23 gt worst01)
let ex = abs(i(vsx) / iin - 1) * 100
let vp_v = v(vp)
let iin_ua = iin * 1e6
echo iin_ua = $&iin_ua
echo ratio_err_pct = $&worst
echo x_err_pct = $&ex
echo vp_v = $&vp_v
.endc
.end

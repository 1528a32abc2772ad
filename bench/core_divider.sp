krestel_core divider: both gate ratios with x and tap forced

vx x 0 0.8
vtap tap 0 0.34
vvp vp 0 {vdd - 1.1}
vsb sb 0 0.17
xcore x vp sb tap 0 krestel_core

.control
set num_threads=1
op
let ga_ratio = (v(xcore.ga) - v(tap)) / (v(x) - v(tap))
let gb_ratio = (v(xcore.gb) - v(tap)) / (v(x) - v(tap))
let ga_err = 100 * abs(ga_ratio * 32 / 21 - 1)
let gb_err = 100 * abs(gb_ratio * 32 / 30 - 1)
let worst = ga_err
if gb_err > ga_err
  let worst = gb_err
end
echo "ga_ratio = $&ga_ratio"
echo "gb_ratio = $&gb_ratio"
echo "divider_err_pct = $&worst"
.endc
.end

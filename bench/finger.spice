bail finger: one 40 um PMOS finger against four 10 um fingers at the same bias
.param vdd=1.2

vdd vdd 0 {vdd}
vgate gate 0 {vdd - 0.55}
vwide drain_wide 0 {vdd/2}
vnarrow drain_narrow 0 {vdd/2}
xwide drain_wide gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=1
xnarrow drain_narrow gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=1

.control
set num_threads=1
op
let wide = abs(i(vwide))
let narrow = abs(i(vnarrow))
let wide_ua = wide*1e6
  echo "wide_ua = $&wide_ua"
let narrow_ua = narrow*1e6
echo "narrow_ua = $&narrow_ua"
let ratio = wide/narrow
echo "finger_current_ratio = $&ratio"
.endc
.end

bail vpstep: the period's change for 1 mV less vdd - vp, near 800 MHz in band 1
.include substrate.spice
.param vdd=1.2 band_high=0 band_low=1 control=0.62 vp_step=0

* the substrate model as in the tracking bench, with the guard ring on a quiet ground
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
xsubstrate vsub guard vdd vss bail_substrate
rtie guard vss 1m

* enable at 2 ns, control and bands as in the VCO's surroundings
ven en_bar 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xen en en_bar vdd vss sg13g2_inv_1
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub run vp_ring ring bail_ring
xbuf vdd vss vsub en ring clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

* test source between the V-to-I's vp and the ring's, stepped by 1 mV at 210 ns
vstep vp_ring vp pwl(0 0 210n 0 210.1n {vp_step})

.save v(vdd) v(clk)

.control
set num_threads=1
* band 1 near 800 MHz: one run finds the control, a second prints the drift of 64 periods from
* 40, 80 and 120 ns after enable and the period's change for 1 mV less vdd - vp
tran 10p 130n
let half = mean(v(vdd))/2
meas tran t_start when v(clk)=$&half rise=1 td=100n
meas tran t_stop when v(clk)=$&half rise=17 td=100n
let trial_control = 0.62 + (800e6 - 16/(t_stop - t_start))/1.5e9
set control_800 = "$&trial_control"
destroy all
alterparam control=$control_800
alterparam vp_step=1e-3
reset
tran 10p 230n
let half = mean(v(vdd))/2
foreach start 40n 80n 120n
  meas tran first_from when v(clk)=$&half rise=1 td=$start
  meas tran first_to when v(clk)=$&half rise=9 td=$start
  meas tran last_from when v(clk)=$&half rise=57 td=$start
  meas tran last_to when v(clk)=$&half rise=65 td=$start
  let drift_ps = 1e12*((last_to - last_from) - (first_to - first_from))/8
  echo "64 periods from $start, en asserted at 2 ns: last eight less first eight $&drift_ps ps"
end
meas tran t_before when v(clk)=$&half rise=1 td=194n
meas tran t_step when v(clk)=$&half rise=13 td=194n
meas tran t_after when v(clk)=$&half rise=1 td=212n
meas tran t_end when v(clk)=$&half rise=13 td=212n
let f_mhz = 12/(t_step - t_before)/1e6
let period_per_mv_ps = 1e12*((t_end - t_after) - (t_step - t_before))/12
echo "vp step at control $control_800 V in band 1, $&f_mhz MHz before the step"
echo "period_per_mv_ps = $&period_per_mv_ps"
destroy all
.endc
.end

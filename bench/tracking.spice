bail tracking: how closely vp follows vdd, how much substrate bounce reaches vdd - vp, and the period's sensitivity to vdd - vp
.include substrate.spice
.param vdd=1.2 band_high=0 band_low=0 control=0.3 supply_ac=1 substrate_ac=0 enable_step=0 vp_step=0

* the substrate under the VCO carries the AC, and reaches the circuit through the substrate model,
* with the guard ring tied to vss as adopted
vdd vdd 0 dc {vdd} ac {supply_ac}
vss vss 0 0
vsub vsub 0 dc 0 ac {substrate_ac}
xsubstrate vsub guard vdd vss bail_substrate
rtie guard vss 1m

* enable, control and bands as in the VCO's surroundings; the transient asserts en at 2 ns
ven en_bar 0 pwl(0 {enable_step*vdd} 2n {enable_step*vdd} 2.1n 0)
xen en en_bar vdd vss sg13g2_inv_1
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub ring_en vp_ring ring bail_ring
xbuf vdd vss vsub ring_en ring clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

* test source between the V-to-I's vp and the ring's, stepped by 1 mV at 210 ns in the transient
vstep vp_ring vp pwl(0 0 210n 0 210.1n {vp_step})

* the ring and the buffer are held still in the AC runs, so the operating point converges; the ring
* takes this enable directly and the buffer's latched copy (run) is left unused
vring_en ring_en 0 pwl(0 0 2n 0 2.1n {enable_step*vdd})

.save v(vdd) v(vp) v(clk)

* a tiny shunt on every node lets source stepping find the operating point at every band and control
.option rshunt=1e12

.control
set num_threads=1
foreach band 0 3
  if $band = 0
    alterparam band_high=0
    alterparam band_low=0
  else
    alterparam band_high=1
    alterparam band_low=1
  end
  foreach point 0.3 0.6 0.9
    alterparam control=$point
    alterparam supply_ac=1
    alterparam substrate_ac=0
    reset
    ac dec 20 1meg 2g
    let tracking = 100*mag(v(vp))
    meas ac at_10meg find tracking at=10meg
    meas ac at_100meg find tracking at=100meg
    meas ac at_1g find tracking at=1g
    echo "band $band control $point"
    echo "tracking_pct = $&at_10meg"
    echo "tracking_pct = $&at_100meg"
    echo "tracking_pct = $&at_1g"
    destroy all
    alterparam supply_ac=0
    alterparam substrate_ac=1
    reset
    ac dec 20 1meg 2g
    let bounce = 15*mag(v(vdd) - v(vp))
    meas ac at_50meg find bounce at=50meg
    meas ac at_150meg find bounce at=150meg
    echo "vp_bounce_mv = $&at_50meg"
    echo "vp_bounce_mv = $&at_150meg"
    destroy all
  end
end

* band 1 near 800 MHz: one run finds the control, a second prints the drift of 64 periods from
* 40, 80 and 120 ns after enable and the period's change for 1 mV less vdd - vp
alterparam band_high=0
alterparam band_low=1
alterparam supply_ac=0
alterparam substrate_ac=0
alterparam enable_step=1
alterparam control=0.62
reset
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

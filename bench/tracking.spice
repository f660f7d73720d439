bail tracking: how closely vp follows vdd, and how much substrate bounce reaches vdd - vp
.include substrate.spice
.param vdd=1.2 band_high=0 band_low=0 control=0.3 supply_ac=1 substrate_ac=0 enable_step=0

* the substrate under the VCO carries the AC, and reaches the circuit through the substrate model,
* with the guard ring on a quiet ground, as on its own pin
vdd vdd 0 dc {vdd} ac {supply_ac}
vss vss 0 0
vsub vsub 0 dc 0 ac {substrate_ac}
xsubstrate vsub guard vdd vss bail_substrate
rtie guard vss 1m

* enable, control and bands as in the VCO's surroundings
ven en_bar 0 pwl(0 {enable_step*vdd} 2n {enable_step*vdd} 2.1n 0)
xen en en_bar vdd vss sg13g2_inv_1
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub ring_en vp ring bail_ring
xbuf vdd vss vsub ring_en ring clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

* the ring and the buffer are held still in the AC runs, so the operating point converges; the ring
* takes this enable directly and the buffer's latched copy (run) is left unused
vring_en ring_en 0 pwl(0 0 2n 0 2.1n {enable_step*vdd})

.save v(vdd) v(vp)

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

.endc
.end

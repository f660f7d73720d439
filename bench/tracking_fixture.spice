* the VCO's blocks for the tracking bench's AC runs; vdd comes from the corner
.include substrate.spice
.param band_high=0 band_low=0 control=0.3 supply_ac=1 substrate_ac=0

* the substrate under the VCO carries the AC, and reaches the circuit through the substrate model,
* with the guard ring on a quiet ground, as on its own pin
vdd vdd 0 dc {vdd} ac {supply_ac}
vss vss 0 0
vsub vsub 0 dc 0 ac {substrate_ac}
xsubstrate vsub guard vdd vss bail_substrate
rtie guard vss 1m

* enable, control and bands as in the VCO's surroundings
ven en_bar 0 0
xen en en_bar vdd vss sg13g2_inv_1
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

* the ring is held still, so the operating point converges, and takes this enable directly. The
* buffer is left out: its two enable latches stalled the operating point at ss_cold in band 3 for
* over 14 minutes, and with the ring still it adds nothing to vp.
xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub ring_en vp ring bail_ring
vring_en ring_en 0 0

.save v(vdd) v(vp)

* a tiny shunt on every node lets source stepping find the operating point at every band and control
.option rshunt=1e12

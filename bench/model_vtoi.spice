* V-to-I and bias with the ring's slaves on vp, the ring held still by its en
* the control source and its staircase are added by the model bench
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0

* enable from a kit inverter, asserted at 2 ns
ven en_bar 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xen en en_bar vdd vss sg13g2_inv_1

vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

* control through about 1 kOhm, fast enough for the step response
xrcontrol control_source vctrl vss rppd w=1u l=3.6u m=1 b=0

xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub vss vp ring bail_ring

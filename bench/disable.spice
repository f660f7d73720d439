* surroundings of the VCO for the disable bench: as the common fixture, with en dropped at stop_time
.param stop_time=1
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0

* enable from a kit inverter on a supply of its own, so that i(vdd) is the VCO's alone
* asserted at 2 ns, dropped at stop_time
vdd_enable vdd_enable 0 {vdd}
ven en_bar 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {stop_time} 0 {stop_time + 0.1n} {vdd})
xen en en_bar vdd_enable vss sg13g2_inv_1

* control through the loop filter's 10 kOhm with 10 pF
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1

vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

* divider input
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

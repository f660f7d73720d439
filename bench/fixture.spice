* surroundings of the VCO in every bench: supplies, enable, control, bands, load
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0

* enable from a kit inverter, asserted at 2 ns, dropped at off_at and off2_at, asserted again at on_at and on2_at
.param off_at=1 on_at=2 off2_at=3 on2_at=4
ven en_bar 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {off_at} 0 {off_at+0.1n} {vdd} {on_at} {vdd} {on_at+0.1n} 0
+ {off2_at} 0 {off2_at+0.1n} {vdd} {on2_at} {vdd} {on2_at+0.1n} 0)
xen en en_bar vdd vss sg13g2_inv_1

* control through the loop filter's 10 kOhm with 10 pF
vcontrol control_source 0 {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1

* static band pins
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}

* divider input
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

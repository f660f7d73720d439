* bail: current-starved ring VCO, leaves netlisted from their schematics
.subckt bail vdd vss vsub en band1 band0 vctrl clk
xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub en vp ring bail_ring
xbuf vdd vss vsub ring clk bail_buf
.ends bail

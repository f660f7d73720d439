* bail: current-starved ring VCO, leaves netlisted from their schematics
* the ring stops on run, the buffer's copy of en taken in clk's low phase
.subckt bail vdd vss vsub en band1 band0 vctrl clk
xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub run vp ring bail_ring
xbuf vdd vss vsub en ring clk run bail_buf
.ends bail

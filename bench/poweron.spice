bail poweron: supply current and clk with en low from power-up, the buffer's master latch started set and clear
.include ../cells/bail.spice
.param vdd=1.2

* two copies of the VCO, each on a supply of its own, with en low throughout; every node starts at 0 V
* (uic) with the supplies already at vdd, except the master latch m and its complement mb, which start
* set in one copy and clear in the other, the two states a power-up can leave them in
vdd_set vdd_set 0 {vdd}
vdd_clear vdd_clear 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 0
vcontrol vctrl 0 0.6
vband1 band1 0 0
vband0 band0 0 {vdd}
xset vdd_set vss vsub en band1 band0 vctrl clk_set bail
xclear vdd_clear vss vsub en band1 band0 vctrl clk_clear bail
* divider inputs, as in every bench
xcload_set clk_set vss cap_cmim w=3.65u l=3.65u m=1
xcload_clear clk_clear vss cap_cmim w=3.65u l=3.65u m=1
.ic v(xset.xbuf.m)={vdd} v(xset.xbuf.mb)=0 v(xclear.xbuf.m)=0 v(xclear.xbuf.mb)={vdd}

* current over the last 20 ns of 100 ns, and clk's highest level from 20 ns on
.tran 10p 100n uic
.save i(vdd_set) i(vdd_clear) v(clk_set) v(clk_clear)
.meas tran i_set avg i(vdd_set) from=80n to=100n
.meas tran i_clear avg i(vdd_clear) from=80n to=100n
.meas tran i_on_ua param='-1e6*min(i_set, i_clear)'
.meas tran clk_set_max max v(clk_set) from=20n to=100n
.meas tran clk_clear_max max v(clk_clear) from=20n to=100n
.meas tran clk_high_pct param='100*max(clk_set_max, clk_clear_max)/vdd'
.control
set num_threads=1
.endc
.end

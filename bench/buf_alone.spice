bail_buf alone: driven by a ring-like 800 MHz wave from 0 to 0.7 V, clk into the 20 fF divider input
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* the ring node swings between vss and its rail (0.67 to 0.79 V over the corners)
vin in 0 pulse(0 0.7 2n 100p 100p 525p 1.25n)
xbuf vdd vss vsub en in clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

.tran 5p 40n
.save v(clk) v(run)
.meas tran clk_max max v(clk) from=20n to=40n
.meas tran clk_min min v(clk) from=20n to=40n
.meas tran swing_pct param='100*(clk_max - clk_min)/vdd'
.meas tran t_first when v(clk)={vdd/2} rise=1 td=20n
.meas tran t_last when v(clk)={vdd/2} rise=11 td=20n
.meas tran f_mhz param='10/(t_last - t_first)/1e6'
.control
set num_threads=1
.endc
.end

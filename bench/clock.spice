* frequency and swing of clk over 10 periods after 55 ns, when start-up is over at every corner
xvco vdd vss vsub en band1 band0 vctrl clk bail

.tran 10p 75n
.save v(clk)
.meas tran t_first when v(clk)={vdd/2} rise=1 td=55n
.meas tran t_last when v(clk)={vdd/2} rise=11 td=55n
.meas tran f_mhz param='10/(t_last - t_first)/1e6'
.meas tran clk_max max v(clk) from=55n to=75n
.meas tran clk_min min v(clk) from=55n to=75n
.meas tran swing_pct param='100*(clk_max - clk_min)/vdd'
.control
set num_threads=1
.endc

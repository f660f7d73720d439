* frequency and swing of clk over 10 periods after 30 ns
xvco vdd vss vsub en band1 band0 vctrl clk bail

.tran 10p 50n
.save v(clk)
.meas tran t_first when v(clk)={vdd/2} rise=1 td=30n
.meas tran t_last when v(clk)={vdd/2} rise=11 td=30n
.meas tran f_mhz param='10/(t_last - t_first)/1e6'
.meas tran clk_max max v(clk) from=30n to=50n
.meas tran clk_min min v(clk) from=30n to=50n
.meas tran swing_pct param='100*(clk_max - clk_min)/vdd'
.control
set num_threads=1
.endc

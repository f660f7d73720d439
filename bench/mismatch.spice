bail mismatch: whole VCO at the control of the 800 MHz point at tt, nominal band
.include ../cells/bail.spice
.include fixture.spice
* 800 MHz point at tt as the symmetry bench's search found it with the drawn ring and buffer (0.6711 V)
.param vdd=1.2 control=0.671 band_high=0 band_low=1
xvco vdd vss vsub en band1 band0 vctrl clk bail

* frequency over 5 periods after 55 ns, when start-up is over; 66 ns holds them down to 640 MHz
.tran 10p 66n
.save v(clk)
.meas tran t_first when v(clk)={vdd/2} rise=1 td=55n
.meas tran t_last when v(clk)={vdd/2} rise=6 td=55n
.meas tran f_mhz param='5/(t_last - t_first)/1e6'
.control
set num_threads=1
.endc
.end

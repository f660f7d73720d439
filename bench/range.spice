bail range: seven control points in each band
.include ../cells/bail.spice
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1

xvco vdd vss vsub en band1 band0 vctrl clk bail

.save v(clk) v(vdd)
.control
set num_threads=1
foreach high 0 1
  foreach low 0 1
    foreach point 0.3 0.4 0.5 0.6 0.7 0.8 0.9
      alterparam band_high=$high
      alterparam band_low=$low
      alterparam control=$point
      reset
      tran 5p 70n
      meas tran supply avg v(vdd) from=30n to=70n
      let half = supply/2
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(clk)=$&half rise=1 td=30n
      meas tran t_last when v(clk)=$&half rise=11 td=30n
      if t_first > 0 & t_last > t_first
        let f = 10/(t_last - t_first)/1e6
        echo "point $high $low $point $&f"
      else
        echo "point $high $low $point none"
      end
      destroy all
    end
  end
end
.endc
.end

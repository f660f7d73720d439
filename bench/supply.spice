bail supply: frequency at 0.6 V control against the supply, every band
.include ../cells/bail.spice
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1

xvco vdd vss vsub en band1 band0 vctrl clk bail

.save v(clk) v(vdd)
.control
set num_threads=1
foreach high 0 1
  foreach low 0 1
    alterparam band_high=$high
    alterparam band_low=$low
    set reference = -1
    foreach level 1.2 1.08 1.14 1.26 1.32
      alterparam vdd=$level
      reset
      tran 10p 75n
      meas tran supply avg v(vdd) from=55n to=75n
      let half = supply/2
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(clk)=$&half rise=1 td=55n
      meas tran t_last when v(clk)=$&half rise=6 td=55n
      if t_first > 0 & t_last > t_first
        let f = 5/(t_last - t_first)/1e6
      else
        let f = 0
      end
      echo "point $high $low $level $&f"
      if $reference < 0
        set reference = "$&f"
      else
        let deviation = 100*abs(f - $reference)/$reference
        echo "f_dev_pct = $&deviation"
      end
      destroy all
    end
  end
end
.endc
.end

bail startup: enable step at the ends of the control span in the lowest and highest bands, and re-enables after 5 and 20 ns low
.include ../cells/bail.spice
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1

xvco vdd vss vsub en band1 band0 vctrl clk bail

.save v(clk) v(en) v(vdd) v(xvco.vp)
.control
set num_threads=1
foreach band 0 3
  if $band = 0
    alterparam band_high=0
    alterparam band_low=0
  else
    alterparam band_high=1
    alterparam band_low=1
  end
  foreach point 0.3 0.9
    alterparam control=$point
    alterparam off_at=1
    alterparam on_at=2
    reset
    tran 10p 100n
    wrdata startup_{$band}_{$point}.txt v(clk) v(en) v(vdd) v(xvco.vp)
    destroy all

    * dropped 60 ns after the first enable, when start-up is over at every corner
    foreach low 5 20
      alterparam off_at=62e-9
      if $low = 5
        alterparam on_at=67e-9
      else
        alterparam on_at=82e-9
      end
      reset
      if $low = 5
        tran 10p 167n
      else
        tran 10p 182n
      end
      wrdata reenable_{$low}_{$band}_{$point}.txt v(clk) v(en) v(vdd) v(xvco.vp)
      destroy all
    end
  end
end
.endc
.end

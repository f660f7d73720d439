bail edges: falling and rising stage delay and transition of the ring against control in the nominal band
.include ../cells/bail.spice
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1

xvco vdd vss vsub en band1 band0 vctrl clk bail

.save v(xvco.xring.n2) v(xvco.xring.n3) v(xvco.xring.rail)
.control
set num_threads=1
foreach point 0.3 0.6 0.9
  alterparam control=$point
  reset
  tran 2p 75n
  meas tran rail_v avg v(xvco.xring.rail) from=55n to=75n
  let half = rail_v/2
  let low = rail_v/10
  let high = 0.9*rail_v
  meas tran in_rise when v(xvco.xring.n2)=$&half rise=1 td=60n
  meas tran out_fall when v(xvco.xring.n3)=$&half fall=1 td=$&in_rise
  meas tran in_fall when v(xvco.xring.n2)=$&half fall=1 td=60n
  meas tran out_rise when v(xvco.xring.n3)=$&half rise=1 td=$&in_fall
  meas tran fall_start when v(xvco.xring.n3)=$&high fall=1 td=60n
  meas tran fall_end when v(xvco.xring.n3)=$&low fall=1 td=$&fall_start
  meas tran rise_start when v(xvco.xring.n3)=$&low rise=1 td=60n
  meas tran rise_end when v(xvco.xring.n3)=$&high rise=1 td=$&rise_start
  let fall_ps = 1e12*(out_fall - in_rise)
  let rise_ps = 1e12*(out_rise - in_fall)
  let fall_time_ps = 1e12*(fall_end - fall_start)
  let rise_time_ps = 1e12*(rise_end - rise_start)
  echo "control $point"
    echo "fall_delay_ps = $&fall_ps"
  echo "rise_delay_ps = $&rise_ps"
  echo "fall_time_ps = $&fall_time_ps"
  echo "rise_time_ps = $&rise_time_ps"
  destroy all
end
.endc
.end

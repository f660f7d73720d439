bail loop: loop gain of the V-to-I loop broken at the amplifier output, Tian's method
.param vdd=1.2 band_high=0 band_low=0 control=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 {vdd}
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}
vcontrol vctrl 0 {control}

* one copy takes the voltage injection and the other the current injection;
* the ring's slaves load the pass device's gate as in the VCO, with the ring held still by its
* enable, because a running ring has no operating point and its metastable one often fails to converge
.subckt half_loop vdd vss vsub en band1 band0 vctrl voltage=0 current=0
xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias amplifier gate bail_vtoi
vinject gate amplifier dc 0 ac {voltage}
iinject 0 gate dc 0 ac {current}
xring vdd vss vsub ring_en gate ring bail_ring
vring_en ring_en vss 0
.ends half_loop
xvoltage vdd vss vsub en band1 band0 vctrl half_loop voltage=1 current=0
xcurrent vdd vss vsub en band1 band0 vctrl half_loop voltage=0 current=1

* a tiny shunt on every node lets source stepping find the operating point at every band and control
.option rshunt=1e12
* the operating point at ss_cold in band 3 at 0.65 V found no solution within the sign-off's reltol of 1e-4
* from any start; the loop gain is a small-signal figure, which 1e-3 leaves unchanged to five digits
.option reltol=1e-3
* KLU, the sign-off's solver, finds no operating point at some points at ss_cold, where Sparse does
.option sparse
* seed the amplifier's output near its running value for the first point of each band
.nodeset v(xvoltage.amplifier)={vdd-0.5} v(xcurrent.amplifier)={vdd-0.5}

.control
set num_threads=1
foreach high 0 1
  foreach low 0 1
    alterparam band_high=$high
    alterparam band_low=$low
    alterparam control=0.30
    reset
    * the control steps up from 0.30 V within each band
    foreach point 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
      alter vcontrol dc = $point
      ac dec 40 10k 10g
      let ratio_voltage = -v(xvoltage.amplifier)/v(xvoltage.gate)
      let ratio_current = i(v.xcurrent.vinject)
      let ratio_current = ratio_current/(1 - ratio_current)
      let gain = (ratio_voltage*ratio_current - 1)/(ratio_voltage + ratio_current + 2)
      let gain_db = db(gain)
      let phase = 180/pi*cph(gain)
      let crossover = -1
      meas ac crossover when gain_db=0 fall=last
      if crossover > 0
        meas ac phase_at find phase at=crossover
        let margin = 180 + phase_at
        echo "point $high $low $point crossover_hz $&crossover"
        echo "pm_deg = $&margin"
      else
        echo "point $high $low $point no crossover"
        echo "pm_deg = nan"
      end
      destroy all
    end
  end
end
.endc
.end

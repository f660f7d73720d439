bail refstart: reference current after supply ramps against an enable step
.param vdd=1.2

* the reference is loaded as in the VCO: four 1u/1u PMOS bias units on pbias and two 0.5u/1u NMOS on nbias

* three copies: supply ramps of 10 us and 100 ns with en tied high, and an en step on a settled supply
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vfast vdd_fast 0 pwl(0 0 100n {vdd})
vstep vdd_step 0 {vdd}
venable en_in 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xdriverp en_step en_in vdd_step vdd_step sg13_lv_pmos w=1u l=0.13u ng=1
xdrivern en_step en_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xslow vdd_slow 0 0 vdd_slow pbias_slow nbias_slow bail_bias
xfast vdd_fast 0 0 vdd_fast pbias_fast nbias_fast bail_bias
xstep vdd_step 0 0 en_step pbias_step nbias_step bail_bias

* amplifier tails on each copy, the measured one with its drain at mid supply
eslow drain_slow 0 vdd_slow 0 0.5
efast drain_fast 0 vdd_fast 0 0.5
estep drain_step 0 vdd_step 0 0.5
vislow load_slow drain_slow 0
vifast load_fast drain_fast 0
vistep load_step drain_step 0
xloadslow load_slow pbias_slow vdd_slow vdd_slow sg13_lv_pmos w=1u l=1u ng=1
xloadfast load_fast pbias_fast vdd_fast vdd_fast sg13_lv_pmos w=1u l=1u ng=1
xloadstep load_step pbias_step vdd_step vdd_step sg13_lv_pmos w=1u l=1u ng=1
xptailslow drain_slow pbias_slow vdd_slow vdd_slow sg13_lv_pmos w=3u l=1u ng=3
xptailfast drain_fast pbias_fast vdd_fast vdd_fast sg13_lv_pmos w=3u l=1u ng=3
xptailstep drain_step pbias_step vdd_step vdd_step sg13_lv_pmos w=3u l=1u ng=3
xntailslow drain_slow nbias_slow 0 0 sg13_lv_nmos w=1u l=1u ng=2
xntailfast drain_fast nbias_fast 0 0 sg13_lv_nmos w=1u l=1u ng=2
xntailstep drain_step nbias_step 0 0 sg13_lv_nmos w=1u l=1u ng=2

.save i(vislow) i(vifast) i(vistep)
.control
set num_threads=1
tran 1n 12u 0 5n
meas tran i_slow find i(vislow) at=11.9u
meas tran i_fast find i(vifast) at=11.9u
meas tran i_step find i(vistep) at=11.9u
let i_ratio = i_slow / i_step
print i_ratio
let i_ratio = i_fast / i_step
print i_ratio
.endc
.end

bail bias_alone: the bias alone after an enable step, loaded by the V-to-I's tail gates
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0

* en from an inverter of kit devices, rising at 200 ns
ven en_in 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
xdriverp en en_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrivern en en_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xbias vdd vss vsub en pbias nbias bail_bias

* four 1u/1u PMOS on pbias and two 0.5u/1u NMOS on nbias, as in bail_vtoi; one PMOS drives mid supply
emid mid 0 vdd 0 0.5
vitail tail mid 0
xtail tail pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xptails vdd pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=3
xntails vss nbias vss vss sg13_lv_nmos w=1u l=1u ng=2

.save i(vitail) v(pbias) v(nbias)
.control
set num_threads=1
tran 0.1n 3u
meas tran i_tail avg i(vitail) from=2.8u to=3u
meas tran nbias_v avg v(nbias) from=2.8u to=3u
let i_tail_ua = i_tail * 1e6
print i_tail_ua

* settling: the last time the current leaves a 2 % band round its final value
let high = i_tail * 1.02
let low = i_tail * 0.98
meas tran t_high when i(vitail)=high cross=last
meas tran t_low when i(vitail)=low cross=last
let settle_ns = (max(t_high, t_low) - 200.1e-9) * 1e9
print settle_ns
.endc
.end

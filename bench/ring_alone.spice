bail_ring alone: five slaves mirrored from a fixed 70 uA master, out loaded as the buffer loads it
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* master of the slave mirror, one slave's size, diode-connected and fed 70 uA (800 MHz at tt)
imaster vp 0 70u
xmaster vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1

xring vdd vss vsub en vp out bail_ring
* the buffer's input, as the CD MIMs stand for it on the other four nodes
xcload out vss cap_cmim w=2.05u l=2.05u m=1

.tran 5p 40n
.save v(out) v(xring.rail)
.meas tran t_first when v(out)=0.3 rise=1 td=20n
.meas tran t_last when v(out)=0.3 rise=11 td=20n
.meas tran f_mhz param='10/(t_last - t_first)/1e6'
.meas tran rail_v avg v(xring.rail) from=20n to=40n
.control
set num_threads=1
.endc
.end

bail pmos cost: one slave of the PMOS control path against NMOS fingers of the same current and gm/Id
.param vdd=1.2 drive_n=0.4

vdd vdd 0 {vdd}

* one slave, diode-connected at its 800 MHz current at tt, as the ring's own bench feeds it
imaster vp 0 70u
xmaster vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1

* the same slave and one 10 x 0.5 um NMOS finger, each gate with 1 V of AC and its drain held
* where the rail sits (0.5 V from its source)
vgp gate_p 0 dc 0 ac 1
vdp drain_p 0 {vdd - 0.5}
xp drain_p gate_p vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
vgn gate_n 0 dc {drive_n} ac 1
vdn drain_n 0 0.5
xn drain_n gate_n 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1

.control
set num_threads=1
op
let vsg = v(vdd) - v(vp)
set gate_p = $&v(vp)
echo "vsg_v = $&vsg"

* gm/Id of the slave from a 1 mV step of its gate
alter vgp dc = $gate_p
op
let current_p = i(vdp)
set slave = $&current_p
alter vgp dc = $gate_p - 1e-3
op
let efficiency_p = (i(vdp) - $slave)/1e-3/$slave
set efficiency = $&efficiency_p
echo "slave_a = $slave"
echo "slave_gm_id = $efficiency"

* the NMOS gate drive of the same gm/Id
dc vgn 0.2 0.9 1m
let current_n = -i(vdn)
let efficiency_n = deriv(current_n)/current_n
meas dc drive when efficiency_n = $efficiency
meas dc finger find current_n when efficiency_n = $efficiency
let fingers = $slave/finger
set drive = $&drive
set count = $&fingers
echo "nmos_vgs_v = $drive"
echo "nmos_fingers = $count"

* gate capacitance of each at its bias
alter vgp dc = $gate_p
alter vgn dc = $drive
ac lin 1 10meg 10meg
let slave_ff = 1e15*abs(imag(i(vgp)))/(2*pi*10e6)
let nmos_ff = $count*1e15*abs(imag(i(vgn)))/(2*pi*10e6)
echo "slave_gate_ff = $&slave_ff"
echo "nmos_gate_ff = $&nmos_ff"
.endc
.end

* the VCO on a die in its package, beside switching pad drivers
.include substrate.spice
.param tie=2 control=0.6 band_high=0 band_low=1
.param pin_henries=6n injection_ohms=30

* board supply and its decoupling
vboard vdd_source 0 {vdd}
rregulator vdd_source vdd_regulator 0.1
lregulator vdd_regulator vdd_board 2n
cboard vdd_board board_esr 100n
lboard board_esr board_esl 0.5n
rboard board_esl 0 20m

* bond wires of the clean supply and ground
lvdd_pin vdd_board vdd_wire {pin_henries}
rvdd_pin vdd_wire vdd 0.1
lvss_pin vss vss_wire {pin_henries}
rvss_pin vss_wire 0 0.1

* on-chip decoupling, damped for the whole 12.5 nH loop
* 24 MOS capacitors of 12.5 pF give 300 pF, so the loop rings near 90 MHz. The damping resistor
* holds Q at 1.0 to 1.2 over the corners; at l=0.35u Q reached 1.54 at ff_hot with the drawn wells.
xdecap decap_bottom vdd decap_bottom vss sg13_lv_nmos w=100u l=10u ng=10 m=24
xdamping decap_bottom vss vss rppd w=40u l=0.45u m=1 b=0

* test current for the impedance of the die's supply, zero in transient runs
.param pdn_ac=0
ipdn vss vdd dc 0 ac {pdn_ac}

* enable from a kit inverter on the clean supply, asserted at 2 ns
ven en_bar vss pwl(0 {vdd} 2n {vdd} 2.1n 0)
xen en en_bar vdd vss sg13g2_inv_1

* control through the loop filter's 10 kOhm with 10 pF, referred to the die ground
vcontrol control_source vss {control}
xrfilter control_source vctrl vss rppd w=1u l=38.2u m=1 b=0
xcfilter vctrl vss cap_cmim w=81.65u l=81.65u m=1

vband1 band1 vss {band_high*vdd}
vband0 band0 vss {band_low*vdd}

* divider input
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

* pad drivers on their own 3.3 V supply, driven at 50 MHz with 2 ns edges through 50 Ohm
vio_board vddio_board 0 {vddio}
cio_board vddio_board io_esr 100n
lio_board io_esr io_esl 0.5n
rio_board io_esl 0 20m
lvddio_pin vddio_board vddio_wire 6n
rvddio_pin vddio_wire vddio 0.1
lgndio_pin gndio gndio_wire 6n
rgndio_pin gndio_wire 0 0.1
* the bench adds the drive from drive_source to ground: 50 MHz pulses of vddio with 2 ns edges, or 0 V
rdrive drive_source drive 50
* the last stage has the output devices of the kit's 30 mA pad (66 um and 200 um at 0.6 um), tapered by 4
xdriver1 drive pad1 vddio gndio pad_inverter wn=1.1u wp=3.3u ng=1
xdriver2 pad1 pad2 vddio gndio pad_inverter wn=4.4u wp=13.3u ng=1
xdriver3 pad2 pad3 vddio gndio pad_inverter wn=16.5u wp=50u ng=4
xdriver4 pad3 pad vddio gndio pad_inverter wn=66u wp=200u ng=15
cpad pad 0 5p

.subckt pad_inverter in out supply ground wn=1u wp=1u ng=1
xp out in supply supply sg13_hv_pmos w={wp} l=0.6u ng={ng} m=1
xn out in ground ground sg13_hv_nmos w={wn} l=0.6u ng={ng} m=1
.ends pad_inverter

* substrate: the aggressor's ground reaches the substrate under the VCO through 30 Ohm
rinjection gndio vsub {injection_ohms}
rfar vsub 0 150
xsubstrate vsub guard vdd vss bail_substrate

* guard ring tie: 0 to vss, 1 to the aggressor's ground, 2 to a pin of its own
rtie_clean guard vss {tie == 0 ? 1m : 1g}
rtie_dirty guard gndio {tie == 1 ? 1m : 1g}
rtie_own guard guard_wire {tie == 2 ? 1m : 1g}
lguard_pin guard_wire guard_pad 6n
rguard_pin guard_pad 0 0.1

bail_vtoi alone: 0.6 V control in band 1, the ring's five slaves as load with their drains held 0.5 V below vdd
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vcontrol vctrl 0 0.6
vband1 band1 0 0
vband0 band0 0 {vdd}

* bias units as bail_bias mirrors them, 10 uA each
ipbias pbias 0 10u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
inbias 0 nbias 10u
xnbias nbias nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1

xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi

* five slaves of the ring into a rail held where the running ring keeps it
vrail rail 0 {vdd - 0.5}
xslave1 rail vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xslave2 rail vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xslave3 rail vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xslave4 rail vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xslave5 rail vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1

.tran 0.1n 200n
.save v(vp) i(vrail)
.meas tran slave_ua avg par('1e6*i(vrail)') from=150n to=200n
.meas tran vp_drop_mv avg par('1e3*(v(vdd) - v(vp))') from=150n to=200n
.control
set num_threads=1
.endc
.end

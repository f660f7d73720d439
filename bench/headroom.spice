bail headroom: V-to-I operating point with the ring as load, string top against vctrl and vp below vdd
.param vdd=1.2 band_high=0 band_low=0 control=0.3

vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vband1 band1 0 {band_high*vdd}
vband0 band0 0 {band_low*vdd}
vcontrol vctrl 0 {control}

xbias vdd vss vsub en pbias nbias bail_bias
xvtoi vdd vss vsub en band1 band0 vctrl pbias nbias vp vp bail_vtoi
xring vdd vss vsub en vp ring bail_ring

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
    reset
    tran 20p 150n
    meas tran top avg v(xvtoi.top) from=130n to=150n
    meas tran gate avg v(vp) from=130n to=150n
    let error_mv = 1000*(top - $point)
    meas tran supply avg v(vdd) from=130n to=150n
    meas tran rail avg v(xring.rail) from=130n to=150n
    let vsg_v = supply - gate
    let vsd_pass_v = supply - top
    let vsd_slave_v = supply - rail
    echo "band $band control $point"
    echo "top_error_mv = $&error_mv"
    echo "vsg_v = $&vsg_v"
    echo "vsd_pass_v = $&vsd_pass_v"
    echo "vsd_slave_v = $&vsd_slave_v"
    destroy all
  end
end
.endc
.end

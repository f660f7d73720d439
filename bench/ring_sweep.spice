bail ring_sweep: ring and buffer alone, frequency against slave current from 20 to 250 uA,
* and the first 30 ps of a rising ring edge at each current
.param vdd=1.2 slave=75u

vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* the master of the mirror is four slave units fed by the bench's current
imaster vp 0 {4*slave}
xmaster1 vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xmaster2 vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xmaster3 vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
xmaster4 vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1

xring vdd vss vsub run vp ring bail_ring
xbuf vdd vss vsub en ring clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

.control
set num_threads=1
foreach current 20u 30u 50u 75u 100u 150u 200u 250u
  alterparam slave=$current
  reset
  tran 5p 60n
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(clk)=0.6 rise=2 td=15n
  meas tran t_last when v(clk)=0.6 rise=7 td=15n
  if t_first > 0 & t_last > t_first
    let f = 5/(t_last - t_first)/1e6
    echo "slave $current f_mhz $&f"
    meas tran edge_start when v(xring.n3)=0.02 rise=3 td=15n
    let edge_30ps = edge_start + 30p
    meas tran edge_rise find v(xring.n3) at=$&edge_30ps
    echo "slave $current ring node 30 ps after leaving 0.02 V: $&edge_rise V"
  else
    echo "slave $current no frequency below 60 ns (stopped, or under 110 MHz)"
  end
  destroy all
end
.endc
.end

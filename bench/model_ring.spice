* ring and buffer with vp set from vdd by the model bench, through the V-to-I's output decoupling
* the bench gives the supply as the parameter supply
vdd vdd 0 {supply}
vss vss 0 0
vsub vsub 0 0

ven en_bar 0 pwl(0 {supply} 1n {supply} 1.1n 0)
xen en en_bar vdd vss sg13g2_inv_1

* vdd - vp from the bench's staircase source vdrive, through about 100 Ohm
xrdrive drive vp vss rppd w=2.6u l=1u m=1 b=0
xcdrive vdd vp cap_cmim w=36u l=36u m=1

xring vdd vss vsub run vp ring bail_ring
xbuf vdd vss vsub en ring clk run bail_buf
xcload clk vss cap_cmim w=3.65u l=3.65u m=1

# planned floorplan of the VCO, in um, for the parts not drawn yet
# wells are the PMOS n-wells on vdd; boxes are the isolated p-wells on vss that hold every NMOS and poly resistor.
# Every leaf's wells and boxes are drawn (layout/bail_ring.tcl, layout/bail_buf.tcl, layout/bail_bias.tcl,
# layout/bail_vtoi.tcl), and layout/substrate.tcl takes them from build/layout/CELL.wells; their planned
# entries (ring_slaves 40 x 24, ring_inverters 40 x 12, buffer 12 x 8 and 14 x 10, bias 20 x 16 and
# 20 x 14, vtoi_pass_and_amplifier 44 x 30, decode 10 x 6, vtoi_amplifier_and_switches 40 x 24,
# vtoi_resistors 50 x 34) are gone. The outline and the guard ring remain planned until the top is drawn:
# the V-to-I (196 x 96) left of the ring (84 x 90), the buffer (47 x 52) right of it and the bias
# (62 x 33) under it, 3 um apart, as layout/bail.tcl places them.

set floorplan [dict create \
    width 333.0 \
    height 127.0 \
    ring_width 2.0 \
    finger_width 1.0 \
    finger_pitch 20.0 \
    wells {} \
    boxes {}]

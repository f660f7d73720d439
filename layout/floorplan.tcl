# planned floorplan of the VCO, in um, for the parts not drawn yet
# wells are the PMOS n-wells on vdd; boxes are the isolated p-wells on vss that hold every NMOS and poly resistor.
# The ring's, the buffer's and the V-to-I's wells and boxes are drawn (layout/bail_ring.tcl,
# layout/bail_buf.tcl, layout/bail_vtoi.tcl), and layout/substrate.tcl takes them from
# build/layout/CELL.wells; their planned entries (ring_slaves 40 x 24, ring_inverters 40 x 12, buffer 12 x 8
# and 14 x 10, vtoi_pass_and_amplifier 44 x 30, decode 10 x 6, vtoi_amplifier_and_switches 40 x 24,
# vtoi_resistors 50 x 34) are gone.

set floorplan [dict create \
    width 120.0 \
    height 90.0 \
    ring_width 2.0 \
    finger_width 1.0 \
    finger_pitch 20.0 \
    wells {
        {bias 20.0 16.0}
    } \
    boxes {
        {bias 20.0 14.0}
    }]

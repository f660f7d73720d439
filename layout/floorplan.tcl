# planned floorplan of the VCO, in um, for the parts not drawn yet
# wells are the PMOS n-wells on vdd; boxes are the isolated p-wells on vss that hold every NMOS and poly resistor.
# The ring's, the buffer's and the bias's wells and boxes are drawn (layout/bail_ring.tcl,
# layout/bail_buf.tcl, layout/bail_bias.tcl), and layout/substrate.tcl takes them from
# build/layout/CELL.wells; their planned entries (ring_slaves 40 x 24, ring_inverters 40 x 12, buffer
# 12 x 8 and 14 x 10, bias 20 x 16 and 20 x 14) are gone.

set floorplan [dict create \
    width 120.0 \
    height 90.0 \
    ring_width 2.0 \
    finger_width 1.0 \
    finger_pitch 20.0 \
    wells {
        {vtoi_pass_and_amplifier 44.0 30.0}
        {decode 10.0 6.0}
    } \
    boxes {
        {vtoi_amplifier_and_switches 40.0 24.0}
        {vtoi_resistors 50.0 34.0}
    }]

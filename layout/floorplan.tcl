# planned floorplan of the VCO, in um, until the layout is drawn
# wells are the PMOS n-wells on vdd; boxes are the isolated p-wells on vss that hold every NMOS and poly resistor

set floorplan [dict create \
    width 120.0 \
    height 90.0 \
    ring_width 2.0 \
    finger_width 1.0 \
    finger_pitch 20.0 \
    wells {
        {ring_slaves 40.0 24.0}
        {vtoi_pass_and_amplifier 44.0 30.0}
        {bias 20.0 16.0}
        {buffer 12.0 8.0}
        {decode 10.0 6.0}
    } \
    boxes {
        {ring_inverters 40.0 12.0}
        {buffer 14.0 10.0}
        {vtoi_amplifier_and_switches 40.0 24.0}
        {vtoi_resistors 50.0 34.0}
        {bias 20.0 14.0}
    }]

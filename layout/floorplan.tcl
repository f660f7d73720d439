# planned floorplan of the VCO, in um, until the layout is drawn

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
    }]

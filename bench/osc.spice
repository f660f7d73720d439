bail osc: whole VCO at 0.6 V control in the nominal band
.include ../cells/bail.spice
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1
.include clock.spice
.end

bail top osc: the drawn VCO at 0.6 V control in the nominal band
.include fixture.spice
.param vdd=1.2 control=0.6 band_high=0 band_low=1
.include clock.spice
.end

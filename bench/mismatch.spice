bail mismatch: whole VCO at the control of the 800 MHz point at tt, nominal band
.include ../cells/bail.spice
.include fixture.spice
* the jitter bench's search at tt puts 800 MHz here
.param vdd=1.2 control=0.625 band_high=0 band_low=1
.include clock.spice
.end

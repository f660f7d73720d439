bail mismatch: whole VCO at the control of the 800 MHz point at tt, nominal band
.include ../cells/bail.spice
.include fixture.spice
* 800 MHz point at tt from the search of the power bench before its window moved to 55 ns; it now finds 0.622 V,
* and the samples here average 803.5 MHz, so the 3 sigma spread is judged about a mean 0.4 % high
.param vdd=1.2 control=0.625 band_high=0 band_low=1
.include clock.spice
.end

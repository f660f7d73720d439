bail mismatch: whole VCO at the control of the 800 MHz point at tt, nominal band
.include ../cells/bail.spice
.include fixture.spice
* 800 MHz point at tt as the symmetry bench's search found it with the drawn ring and buffer (0.6711 V)
.param vdd=1.2 control=0.671 band_high=0 band_low=1
.include clock.spice
.end

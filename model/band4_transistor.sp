* DIGSOS model comparison: transistor band filter response at one setting
* ============================================================================
* band4_transistor.sp       band response of the drawn band4
* ============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10 200k
let band_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac.dat band_mag lp_mag
.endc
.end

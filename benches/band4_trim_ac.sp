* DIGSOS band4 trim: band response at one code and setting
* ============================================================================
* band4_trim_ac.sp          band response for the band4 trim bench
* ============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wide enough for either setting over the corner drift
ac dec 100 20 200k
let band_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac.dat band_mag lp_mag
.endc
.end

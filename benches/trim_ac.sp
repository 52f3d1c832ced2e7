* DIGSOS trim: bandpass response at one code and setting
* ============================================================================
* trim_ac.sp                bandpass response for the trim bench
* ============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wide enough for either setting over the corner drift
ac dec 100 20 200k
let bp_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac.dat bp_mag lp_mag
.endc
.end

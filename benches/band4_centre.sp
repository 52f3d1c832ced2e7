* DIGSOS band4_centre: band centre of the drawn band filter, 500 Hz
* ============================================================================
* band4_centre.sp           band filter centre frequency, 500 Hz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The bias pins charge their gates at a few nA, so a failed operating point
* is given 20 ms of transient to settle instead of the default 10 us.
optran 1 1 1 10u 20m 0

* band from below a quarter to beyond four times the centre
ac dec 50 50 5k
let band_mag = mag((v(bp) - v(lp)) / v(in))
wrdata ac.dat band_mag
.endc
.end

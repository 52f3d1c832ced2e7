* DIGSOS band4_sections8k: each section's own response inside band4, 8k setting
* ============================================================================
* band4_sections8k.sp      both sections of band4, 8k setting
* ============================================================================

* The first section is read from IN to its LP1 and BP1, the second from
* LP1 to LP and BP, on the band4 that band4_ac8k runs.

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* as band4_ac8k, from below a quarter to beyond five times f0
ac dec 100 300 300k
let first_band = mag((v(xdut.bp1) - v(xdut.lp1)) / v(in))
let first_lp = mag(v(xdut.lp1) / v(in))
let second_band = mag((v(bp) - v(lp)) / v(xdut.lp1))
wrdata ac.dat first_band first_lp second_band
.endc
.end

* DIGSOS band4_ac500: band response, 500 Hz setting
* ============================================================================
* band4_ac500.sp            band filter response, 500 Hz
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

* band from below a quarter to beyond five times f0
option keepopinfo
ac dec 100 20 20k
let band_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac.dat band_mag lp_mag

* bias in use
setplot previous
let iq_over_if = i(viq) / i(vif)
let if_pin_na = i(vif) * 1e9
let iq_pin_na = i(viq) * 1e9
print iq_over_if if_pin_na iq_pin_na
.endc
.end

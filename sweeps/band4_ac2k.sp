* DIGSOS band4_ac2k: band response, 2 kHz setting
* ============================================================================
* band4_ac2k.sp             band filter response, 2 kHz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_2k}  i_q = {iq_2k}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band from below a quarter to beyond five times f0
option keepopinfo
ac dec 100 80 80k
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

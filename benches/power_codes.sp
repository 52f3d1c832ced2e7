* DIGSOS power_codes: power by setting and trim code
* ============================================================================
* power_codes.sp            section power, three settings, three codes
* ============================================================================

.include $ROOT/benches/settings.spice
.param setting = 0
.param i_f = {if_500*(setting == 0) + if_2k*(setting == 1) + if_8k*(setting == 2)}
.param i_q = {iq_500*(setting == 0) + iq_2k*(setting == 1) + iq_8k*(setting == 2)}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settings 0, 1 and 2 are 500 Hz, 2 kHz and 8 kHz
foreach setting 0 1 2
  foreach code 7 0 15
    alterparam setting = $setting
    alterparam trim_code = $code
    reset
    tran 2u 4m 0 5u
    let p_vdd      = -v(vdd) * i(vdd)
    let p_if       = v(if) * i(vif)
    let p_iq       = v(iq) * i(viq)
    let p_supplied = v(vdd) * (i(vif) + i(viq) - i(vdd))
    wrdata power_{$setting}_c{$code}.dat p_vdd p_if p_iq p_supplied
    destroy all
  end
end
.endc
.end

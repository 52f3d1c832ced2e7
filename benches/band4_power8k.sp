* DIGSOS band4_power8k: power from supply and bias pins, 8 kHz setting
* ============================================================================
* band4_power8k.sp          band filter power, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The input sits at DC, so step control with a 50 us maximum, as power8k.
tran 2u 4m 0 50u
let p_vdd = -v(vdd) * i(vdd)
let p_if  = v(if) * i(vif)
let p_iq  = v(iq) * i(viq)
wrdata tran.dat p_vdd p_if p_iq
.endc
.end

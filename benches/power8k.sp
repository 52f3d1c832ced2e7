* DIGSOS power8k: power from supply and bias pins, 8 kHz setting
* ============================================================================
* power8k.sp                section power, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* With the input at DC the section idles, so step control with a 50 us
* maximum gives the same 2 ms mean as a 5 us maximum in a ninth of the points.
tran 2u 4m 0 50u
let p_vdd = -v(vdd) * i(vdd)
let p_if  = v(if) * i(vif)
let p_iq  = v(iq) * i(viq)
wrdata tran.dat p_vdd p_if p_iq
.endc
.end

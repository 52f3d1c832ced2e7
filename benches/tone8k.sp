* DIGSOS tone8k: bandpass gain at 8 kHz, 8 kHz setting
* ============================================================================
* tone8k.sp                 bandpass gain at f0, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 sin(0.5 10m 8k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1.5 ms to settle, then 20 periods
* Step control with a 1.2 us maximum, just inside the 1/100 of a period
* that the resampling needs, moves the gain by 0.004 at most from a 0.5 us step.
tran 0.5u 4m 0 1.2u
wrdata tran.dat in bp lp
.endc
.end

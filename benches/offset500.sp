* DIGSOS offset500: lowpass DC offset, 500 Hz setting
* ============================================================================
* offset500.sp              lowpass DC offset to input, 500 Hz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* With the input at DC the section only holds its operating point, so step
* control with a 100 us maximum gives the 5 ms mean as a 20 us maximum does.
tran 10u 20m 0 100u
wrdata tran.dat in lp
.endc
.end

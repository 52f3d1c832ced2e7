* DIGSOS band4_thd2k: lowpass distortion at 400 Hz, 2 kHz setting
* ============================================================================
* band4_thd2k.sp            fourth-order lowpass THD at 400 Hz, 2 kHz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_2k}  i_q = {iq_2k}

* 10 mV, the section's own 25 mV over Q = 2.5. The first section's LP then
* stays within the swing that thd2k signs off at every frequency, also at
* its peak near f0, and the second section sees the same swing.
.param amplitude = 10m
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 sin(0.5 {amplitude} 400)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 ms to settle, then 8 periods for the FFT
* Step control with a 20 us maximum, 1/125 of a period, as thd2k.
tran 10u 30m 0 20u
wrdata tran.dat in lp
.endc
.end

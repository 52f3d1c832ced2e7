* DIGSOS thd2k: lowpass distortion, 50 mVpp at 400 Hz, 2 kHz setting
* ============================================================================
* thd2k.sp                  lowpass THD at 400 Hz, 2 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_2k}  i_q = {iq_2k}
.param amplitude = 25m
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 sin(0.5 {amplitude} 400)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 ms to settle, then 8 periods for the FFT
* Step control with a 20 us maximum, 1/125 of a period. At the amplitude
* where THD reaches -40 dBc it reads at most 0.14 dB above a 2 us step.
tran 10u 30m 0 20u
wrdata tran.dat in lp
.endc
.end

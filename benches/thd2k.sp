* DIGSOS thd2k: lowpass distortion, 50 mVpp at 400 Hz, 2 kHz setting
* ============================================================================
* thd2k.sp                  lowpass THD at 400 Hz, 2 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_2k}  i_q = {iq_2k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 sin(0.5 25m 400)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 ms to settle, then 8 periods for the FFT
* A 2 us step keeps the resampling error of harmonic 10 far below -80 dBc.
tran 2u 30m 0 2u
wrdata tran.dat in lp
.endc
.end

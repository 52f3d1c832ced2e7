* DIGSOS thdsweep: lowpass THD against amplitude, 2 kHz setting
* ============================================================================
* thdsweep.sp               transistor section, THD against amplitude
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_2k}  i_q = {iq_2k}
.param amplitude = 10m
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 sin(0.5 {amplitude} 400)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 400 Hz tone, 10 ms to settle and 8 periods to measure
* Amplitudes are peak values, 2 dB apart from 100 mV up, where the curve
* bends. The 5 us step is the model sweep's own.
foreach amplitude 10m 20m 39.8m 63.1m 100m 126m 158m 200m 251m 316m 398m 501m
  alterparam amplitude = $amplitude
  reset
  tran 5u 30m 0 5u
  wrdata thd_{$amplitude}.dat v(in) v(lp)
  destroy all
end
.endc
.end

* DIGSOS commonmode8k: lowpass THD and gain against input common mode
* ============================================================================
* commonmode8k.sp           lowpass THD at 1.6 kHz, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.param vcm = 0.5
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc {vcm} sin({vcm} 25m 1.6k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 mVpp at f0/5, 1.5 ms to settle, then 8 periods
* A 1 us step gives 625 points a period, half of thd2k's, to keep the
* extracted runs near two minutes a level.
foreach vcm 0.1 0.2 0.3 0.5 0.6 0.65 0.7 0.8
  alterparam vcm = $vcm
  reset
  tran 1u 6.5m 0 1u
  wrdata cm_{$vcm}.dat in lp
  destroy all
end
.endc
.end

* DIGSOS step8k_iq: Q loop stability with IQ raised, 8 kHz setting
* ============================================================================
* step8k_iq.sp              step8k at rising IQ/IF
* ============================================================================

.include $ROOT/benches/settings.spice
.param iq_scale = 1
.param i_f = {if_8k}  i_q = {iq_8k*iq_scale}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}

* step8k's events, so that the sweep tests the decision of the signed-off bench
Vin      src      0        pwl(0 0.5  2m 0.5  2.01m 0.52  3m 0.52  3.01m 0.42)

.ic v(bp)=0.7 v(lp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IQ from the setting's value up by 4 % a run
* The step must stay step8k's. The control run at a fixed 1 us step
* (125 points a period) must fail the same ratios.
foreach iq_scale 1.00 1.04 1.08 1.12 1.16 1.20 1.24 1.28 1.32 1.36
  alterparam iq_scale = $iq_scale
  reset
  tran 1u 4m 0 7.8u
  let iq_over_if = i(viq) / i(vif)
  wrdata step_{$iq_scale}.dat in bp lp iq_over_if
  destroy all
end
.endc
.end

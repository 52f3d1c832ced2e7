* DIGSOS qtrack: bandpass response at one pin current pair
* ============================================================================
* qtrack.sp                 pin ratio and bandpass response at one point
* ============================================================================

.include header.spice
.include cells.spice
.include point.spice
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* response, with the phase to tell a stable peak from an unstable one
* keepopinfo keeps the operating point that ac solves as the plot before
* the ac plot. A separate op solved the point twice, and at slow_cold on
* the highest IF the second solution failed.
option keepopinfo
ac dec 200 30 300k
let bp_mag   = mag((v(bp) - v(lp)) / v(in))
let bp_phase = 180/pi*cph((v(bp) - v(lp)) / v(in))
wrdata ac.dat bp_mag bp_phase

* bias in use
setplot previous
let iq_over_if = i(viq) / i(vif)
print iq_over_if > pins.txt
.endc
.end

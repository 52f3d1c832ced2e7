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

* bias in use
op
let iq_over_if = i(viq) / i(vif)
print iq_over_if > pins.txt

* response, with the phase to tell a stable peak from an unstable one
ac dec 200 30 300k
let bp_mag   = mag((v(bp) - v(lp)) / v(in))
let bp_phase = 180/pi*cph((v(bp) - v(lp)) / v(in))
wrdata ac.dat bp_mag bp_phase
.endc
.end

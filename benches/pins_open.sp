* DIGSOS pins_open: section with a bias pin left open, 500 Hz setting
* ============================================================================
* pins_open.sp              response with IF or IQ open
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1

* An open pin is a source of 1 aA, whose 5 V/I resistance is 5e18 ohm.

* both pins driven
op
let lp_dc = v(lp)
let bp_dc = v(bp)
echo "lp_dc_normal_v = $&lp_dc"
echo "bp_dc_normal_v = $&bp_dc"
ac lin 1 1 1
let lp_low = mag(v(lp) / v(in))
echo "lp_gain_1hz_normal = $&lp_low"
ac lin 1 500 500
let lp_f0 = mag(v(lp) / v(in))
let bp_f0 = mag((v(bp) - v(lp)) / v(in))
echo "lp_gain_500hz_normal = $&lp_f0"
echo "bp_gain_500hz_normal = $&bp_f0"
ac dec 50 1 100k
let bp_peak = vecmax(mag((v(bp) - v(lp)) / v(in)))
echo "bp_peak_normal = $&bp_peak"
destroy all

* IQ open
alterparam i_q = 1e-18
reset
op
let lp_dc = v(lp)
let bp_dc = v(bp)
echo "lp_dc_iq_open_v = $&lp_dc"
echo "bp_dc_iq_open_v = $&bp_dc"
ac lin 1 1 1
let lp_low = mag(v(lp) / v(in))
echo "lp_gain_1hz_iq_open = $&lp_low"
ac lin 1 500 500
let lp_f0 = mag(v(lp) / v(in))
let bp_f0 = mag((v(bp) - v(lp)) / v(in))
echo "lp_gain_500hz_iq_open = $&lp_f0"
echo "bp_gain_500hz_iq_open = $&bp_f0"
ac dec 50 1 100k
let bp_peak = vecmax(mag((v(bp) - v(lp)) / v(in)))
echo "bp_peak_iq_open = $&bp_peak"
destroy all

* IF open
alterparam i_q = 3.312e-9
alterparam i_f = 1e-18
reset
op
let lp_dc = v(lp)
let bp_dc = v(bp)
echo "lp_dc_if_open_v = $&lp_dc"
echo "bp_dc_if_open_v = $&bp_dc"
ac lin 1 1 1
let lp_low = mag(v(lp) / v(in))
echo "lp_gain_1hz_if_open = $&lp_low"
ac lin 1 500 500
let lp_f0 = mag(v(lp) / v(in))
let bp_f0 = mag((v(bp) - v(lp)) / v(in))
echo "lp_gain_500hz_if_open = $&lp_f0"
echo "bp_gain_500hz_if_open = $&bp_f0"
ac dec 50 1 100k
let bp_peak = vecmax(mag((v(bp) - v(lp)) / v(in)))
echo "bp_peak_if_open = $&bp_peak"
destroy all
.endc
.end

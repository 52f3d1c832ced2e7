* DIGSOS psrr: supply to output transfer, 8 kHz and 500 Hz settings
* ============================================================================
* psrr.sp                   VDD to LP and BP - LP, two settings
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        dc {vdd} ac 1
Vin      src      0        dc 0.5 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 8 kHz setting, supply ripple
* The trim lines that are high at the reset code come from a register on
* the same supply, so they carry the ripple too. Reset clears these alters.
alter vtrim2 acmag = 1
alter vtrim1 acmag = 1
alter vtrim0 acmag = 1
alter vtrimb3 acmag = 1
ac dec 50 10 1meg
let lp_mag = mag(v(lp) / v(vdd))
let bp_mag = mag((v(bp) - v(lp)) / v(vdd))
wrdata psrr_8k.dat lp_mag bp_mag

* 8 kHz setting, signal response for f0
alter vdd acmag = 0
alter vtrim2 acmag = 0
alter vtrim1 acmag = 0
alter vtrim0 acmag = 0
alter vtrimb3 acmag = 0
alter vin acmag = 1
ac dec 100 300 300k
let bp_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac_8k.dat bp_mag lp_mag

* 500 Hz setting, supply ripple
alterparam i_f = {if_500}
alterparam i_q = {iq_500}
reset
alter vtrim2 acmag = 1
alter vtrim1 acmag = 1
alter vtrim0 acmag = 1
alter vtrimb3 acmag = 1
ac dec 50 10 1meg
let lp_mag = mag(v(lp) / v(vdd))
let bp_mag = mag((v(bp) - v(lp)) / v(vdd))
wrdata psrr_500.dat lp_mag bp_mag

* 500 Hz setting, signal response for f0
alter vdd acmag = 0
alter vtrim2 acmag = 0
alter vtrim1 acmag = 0
alter vtrim0 acmag = 0
alter vtrimb3 acmag = 0
alter vin acmag = 1
ac dec 100 20 20k
let bp_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac_500.dat bp_mag lp_mag
.endc
.end

* DIGSOS startup: start-up from a supply ramp, 500 Hz setting
* ============================================================================
* startup.sp                start-up from a 100 us supply ramp
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        pwl(0 0 100u {vdd})
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10u 40m 0 20u
wrdata tran.dat in bp lp
.endc
.end

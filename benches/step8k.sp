* DIGSOS step8k: Q loop stability, 8 kHz setting
* ============================================================================
* step8k.sp                 bandpass step response, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}

* +20 mV at 2 ms, -100 mV at 4 ms, 10 us edges
Vin      src      0        pwl(0 0.5  2m 0.5  2.01m 0.52  4m 0.52  4.01m 0.42)

* start with BP and LP 0.4 V apart, far beyond the linear range
.ic v(bp)=0.7 v(lp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1u 6m 0 1u
wrdata tran.dat in bp lp
.endc
.end

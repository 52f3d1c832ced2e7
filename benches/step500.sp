* DIGSOS step500: Q loop stability, 500 Hz setting
* ============================================================================
* step500.sp                bandpass step response, 500 Hz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}

* step8k scaled by 16: +20 mV at 32 ms, -100 mV at 64 ms, 160 us edges
Vin      src      0        pwl(0 0.5  32m 0.5  32.16m 0.52  64m 0.52  64.16m 0.42)

* start with BP and LP 0.4 V apart, far beyond the linear range
.ic v(bp)=0.7 v(lp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 16u 96m 0 16u
wrdata tran.dat in bp lp
.endc
.end

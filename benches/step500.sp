* DIGSOS step500: Q loop stability, 500 Hz setting
* ============================================================================
* step500.sp                bandpass step response, 500 Hz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}

* step8k scaled by 16: +20 mV at 32 ms, -100 mV at 48 ms, 160 us edges
* The 16 ms after each step hold 10 decay times (2Q/w0 = 1.6 ms at
* Q = 2.5), and the large-signal recovery from the initial condition
* keeps 32 ms.
Vin      src      0        pwl(0 0.5  32m 0.5  32.16m 0.52  48m 0.52  48.16m 0.42)

* start with BP and LP 0.4 V apart, far beyond the linear range
.ic v(bp)=0.7 v(lp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step control with at most 1/24 of a period of f0. On step500_iq at the
* three corners it fails every IQ/IF that a fixed step of 125 points a
* period fails. Under 30 samples it leaves at most 0.068 mV, where 1/16
* left 0.091 mV, too near a tenth of the row's limit.
tran 16u 64m 0 83u
wrdata tran.dat in bp lp
.endc
.end

* DIGSOS step8k: Q loop stability, 8 kHz setting
* ============================================================================
* step8k.sp                 bandpass step response, 8 kHz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}

* +20 mV at 2 ms, -100 mV at 3 ms, 10 us edges
* At Q = 2.5 a small-signal ring decays with 2Q/w0 = 0.1 ms, so the 1 ms
* after each step holds 10 decay times. The recovery from the initial
* condition is a large-signal ring-down, slower than that, and keeps 2 ms.
Vin      src      0        pwl(0 0.5  2m 0.5  2.01m 0.52  3m 0.52  3.01m 0.42)

* start with BP and LP 0.4 V apart, far beyond the linear range
.ic v(bp)=0.7 v(lp)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step control with at most 1/16 of a period of f0. On step8k_iq at the
* three corners it fails every IQ/IF that a fixed step of 125 points a
* period fails, and under 30 samples it leaves at most 0.072 mV.
tran 1u 4m 0 7.8u
wrdata tran.dat in bp lp
.endc
.end

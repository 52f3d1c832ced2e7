* DIGSOS band4_step500: Q loop stability of both sections, 500 Hz setting
* ============================================================================
* band4_step500.sp          band step response, 500 Hz setting
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}

* step500's events, +20 mV at 32 ms and -100 mV 20 ms later, 160 us edges.
* The band output of two sections decays as t*exp(-t/tau), which needs 12.5
* decay times to leave what 10 leave one section, so the small steps get
* 20 ms at Q = 2.5 against step500's 16 ms.
Vin      src      0        pwl(0 0.5  32m 0.5  32.16m 0.52  52m 0.52  52.16m 0.42)

* both sections start with BP and LP 0.4 V apart
.ic v(bp)=0.7 v(lp)=0.3 v(xdut.bp1)=0.7 v(xdut.lp1)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step control with at most 1/24 of a period of f0, as step500
tran 16u 72m 0 83u
wrdata tran.dat in bp lp
.endc
.end

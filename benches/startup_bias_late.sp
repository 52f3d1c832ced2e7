* DIGSOS startup_bias_late: start-up with IF and IQ 1 ms after the supply, 500 Hz setting
* ============================================================================
* startup_bias_late.sp      start-up with the bias 1 ms late
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

Vdd      vdd      0        pwl(0 0 100u {vdd})
Vin      src      0        dc 0.5

* bias held off until 1 ms, then a 10 us edge
* Iif and Iiq drive i_f and i_q into if_src and iq_src, so these sources
* draw the same currents back out until the edge.
Iifoff   0        if_src   pwl(0 {-i_f} 1m {-i_f} 1.01m 0)
Iiqoff   0        iq_src   pwl(0 {-i_q} 1m {-i_q} 1.01m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10u 40m 0 20u
wrdata tran.dat in bp lp if iq
.endc
.end

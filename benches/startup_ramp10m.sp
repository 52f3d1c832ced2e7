* DIGSOS startup_ramp10m: start-up from a 10 ms supply ramp, 500 Hz setting
* ============================================================================
* startup_ramp10m.sp        start-up from a 10 ms supply ramp
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_500}  i_q = {iq_500}
.include $ROOT/benches/section.spice

.param   ramp = 10m
.csparam ramp = {ramp}

Vdd      vdd      0        pwl(0 0 {ramp} {vdd})
Vin      src      0        dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim lines ramped with the supply
* The register that drives the lines sits on VDD, so every line at its DC
* level (vdd or 0 for the code) is turned into the same ramp as Vdd.
* ngspice then notes that the DC value is used for the operating point, but
* the transient's initial solution takes the ramp's 0 V.
foreach line vtrim3 vtrim2 vtrim1 vtrim0 vtrimb3 vtrimb2 vtrimb1 vtrimb0
  let level = @{$line}[dc]
  alter @{$line}[pwl] = [ 0 0 $&ramp $&level ]
end

tran 10u 50m 0 20u
wrdata tran.dat in bp lp vdd trim2 trimb3 trim3
.endc
.end

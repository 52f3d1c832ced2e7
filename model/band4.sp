* DIGSOS model band filter: band response at one setting
* ============================================================================
* band4.sp                  model band filter response
* ============================================================================

.include header.spice
.include parameters.spice

* source, through the driver resistance in the circuit
Vin      src      0        dc 0.5 ac 1
.include $ROOT/model/band4_circuit.spice

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10 200k
let band_mag = mag((v(bp) - v(lp)) / v(in))
let lp_mag = mag(v(lp) / v(in))
wrdata ac.dat band_mag lp_mag
.endc
.end

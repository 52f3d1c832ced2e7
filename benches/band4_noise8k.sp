* DIGSOS band4_noise8k: band output noise, 8 kHz setting
* ============================================================================
* band4_noise8k.sp          band noise from 1 Hz to 80 kHz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/band4_section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band output BP - LP
* KLU breaks .noise, so this deck keeps the default Sparse solver.
noise v(bp,lp) vin dec 50 1 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end

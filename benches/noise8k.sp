* DIGSOS noise8k: lowpass output noise, 8 kHz setting
* ============================================================================
* noise8k.sp                lowpass noise from 1 Hz to 80 kHz
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}
.include $ROOT/benches/section.spice

Vdd      vdd      0        {vdd}
Vin      src      0        dc 0.5 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU breaks .noise, so this deck keeps the default Sparse solver.
noise v(lp) vin dec 50 1 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end

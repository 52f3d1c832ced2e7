* DIGSOS model characterisation: OTAs on the bias chain at one setting
* ============================================================================
* char.sp                   OTA transfer, lag, conductance, noise, node cap
* ============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include $ROOT/spice/follower_integrator.spice

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias chains
* ----------------------------------------------------------------------------

.include $ROOT/benches/bias_chains.spice

* ----------------------------------------------------------------------------
* OTAs with the output held at the common mode
* ----------------------------------------------------------------------------

Vdiff    diff     0        dc 0 ac 1
Bgp      gp       0        v = 0.5 + 0.5*v(diff)
Bgn      gn       0        v = 0.5 - 0.5*v(diff)
Vgout    gout     0        dc 0.5 ac 0
Vgqout   gqout    0        dc 0.5 ac 0
xgm      gp gn gout tail1a vdd 0                  wide_ota
xgmq     gp gn gqout tailqa vdd 0                 wide_ota_q

* ----------------------------------------------------------------------------
* Followers for input noise, node capacitor alone
* ----------------------------------------------------------------------------

Vfin     fin      0        dc 0.5 ac 1
xfol     fin fout tail2a vdd 0                    follower_integrator
Vfqin    fqin     0        dc 0.5 ac 1
xfolq    fqin fqout fqout tailqb vdd 0            wide_ota_q
xcapq    fqout vdd 0                              node_cap

Vcap     cap      0        dc 0.5 ac 1
xcap     cap vdd 0                                node_cap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer, output held
dc vdiff -0.25 0.25 5m
let iout  = i(vgout)
let ioutq = i(vgqout)
wrdata transfer.dat iout ioutq

* gm and its phase, node capacitance
ac dec 20 1 100k
let gm_mag   = mag(i(vgout))
let gm_phase = 180/pi*cph(i(vgout))
let gmq_mag   = mag(i(vgqout))
let gmq_phase = 180/pi*cph(i(vgqout))
let cap      = -imag(i(vcap))/(2*pi*real(frequency))
wrdata gm.dat gm_mag gm_phase gmq_mag gmq_phase cap

* output conductance, inputs quiet and the held outputs driven
alter vdiff acmag = 0
alter vgout acmag = 1
alter vgqout acmag = 1
ac dec 20 1 100k
let go  = -real(i(vgout))
let goq = -real(i(vgqout))
wrdata go.dat go goq

* input noise of each follower
* Each noise run leaves its spectrum in the plot before the current one.
noise v(fout) vfin dec 10 1 100k
setplot previous
wrdata noise.dat inoise_spectrum
noise v(fqout) vfqin dec 10 1 100k
setplot previous
wrdata noiseq.dat inoise_spectrum
.endc
.end

* DIGSOS model characterisation: OTAs on the bias chain at one setting
* ============================================================================
* char.sp                   OTA transfer, lag, admittances, noise, node cap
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
xgm      gmp gmn gout tail1a vdd 0                wide_ota
xgmq     gqp gqn gqout tailqa vdd 0               wide_ota_q

* one source an input for its admittance
Vgmp     gmp      gp       dc 0 ac 0
Vgmn     gmn      gn       dc 0 ac 0
Vgqp     gqp      gp       dc 0 ac 0
Vgqn     gqn      gn       dc 0 ac 0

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

* output admittance, inputs quiet and the held outputs driven
alter vdiff acmag = 0
alter vgout acmag = 1
alter vgqout acmag = 1
ac dec 20 1 100k
let go  = -real(i(vgout))
let goq = -real(i(vgqout))
let bo  = -imag(i(vgout))
let boq = -imag(i(vgqout))
wrdata go.dat go goq bo boq

* input admittance, one input driven, the other input and the output held
* The current into the held input gives the capacitance between the inputs.
alter vgout acmag = 0
alter vgqout acmag = 0
alter vgmp acmag = 1
alter vgqp acmag = 1
ac dec 20 1 100k
let b   = -imag(i(vgmp))
let bq  = -imag(i(vgqp))
let bx  = -imag(i(vgmn))
let bxq = -imag(i(vgqn))
wrdata inp.dat b bq bx bxq

alter vgmp acmag = 0
alter vgqp acmag = 0
alter vgmn acmag = 1
alter vgqn acmag = 1
ac dec 20 1 100k
let b  = -imag(i(vgmn))
let bq = -imag(i(vgqn))
wrdata inn.dat b bq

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

* DIGSOS ota_char: wide-range OTA characterisation
* ============================================================================
* ota_char.sp               wide_ota and wide_ota_q on the real bias chain
* ============================================================================

.include $ROOT/benches/settings.spice
.include $ROOT/spice/follower_integrator.spice

* setting 0 is 500 Hz, setting 1 is 8 kHz
.param setting = 0
.param i_f     = {setting == 0 ? if_500 : if_8k}
.param i_q     = {setting == 0 ? iq_500 : iq_8k}

* supply and thermal voltage
Vdd      vdd      0        {vdd}
Bthermal ut       0        v = 8.617333e-5*(temper + 273.15)

* ----------------------------------------------------------------------------
* Bias chains
* ----------------------------------------------------------------------------

.include $ROOT/benches/bias_chains.spice

* ----------------------------------------------------------------------------
* gm cells, output held at 0.5 V
* ----------------------------------------------------------------------------

Vgp      gp       0        dc 0.5 ac 0.5
Vgn      gn       0        dc 0.5 ac 0.5 180
Vgout    gout     0        dc 0.5 ac 0
Vgqout   gqout    0        dc 0.5 ac 0

* tail current sense
Vtail    tail1a   tailgm   0
Vtailq   tailqa   tailgmq  0

xgm      gp gn gout tailgm vdd 0                  wide_ota
xgmq     gp gn gqout tailgmq vdd 0                wide_ota_q

* ----------------------------------------------------------------------------
* Followers for offset and noise
* ----------------------------------------------------------------------------

Vfin     fin      0        dc 0.5 ac 1
xfol     fin fout tail2a vdd 0                    follower_integrator

Vfqin    fqin     0        dc 0.5 ac 1
xfolq    fqin fqout fqout tailqb vdd 0            wide_ota_q
xcapq    fqout vdd 0                              node_cap

.control
set num_threads=1

* node capacitance that turns gm into f0
set c_node = 11e-12

* Every analysis starts from an empty plot list, so that a failed run
* prints an empty figure instead of the previous setting's value.
foreach tag 500 8k
  if $tag eq 8k
    alterparam setting = 1
    reset
  end

  * operating point
  destroy all
  op
  let itail     = 1e9*i(vtail)
  let itailq    = 1e9*i(vtailq)
  let vgsa      = 1000*v(xgm.da)
  let vgsb      = 1000*v(xgm.db)
  let vgsaq     = 1000*v(xgmq.da)
  let vgsbq     = 1000*v(xgmq.db)
  let vgsa_ut   = v(xgm.da)/v(ut)
  let vgsaq_ut  = v(xgmq.da)/v(ut)
  let vsgpm     = 1000*(v(vdd) - v(xgm.pm))
  let vgspair   = 1000*(v(tailgm) - 0.5)
  let vgspairq  = 1000*(v(tailgmq) - 0.5)
  let offset    = 1000*(v(fout) - v(fin))
  let offsetq   = 1000*(v(fqout) - v(fqin))
  echo "itail_{$tag}_na = $&itail"
  set itail = "$&itail"
  set itailq = "$&itailq"
  echo "itailq_{$tag}_na = $&itailq"
  echo "vgsa_{$tag}_mv = $&vgsa"
  echo "vgsb_{$tag}_mv = $&vgsb"
  echo "vgsaq_{$tag}_mv = $&vgsaq"
  echo "vgsbq_{$tag}_mv = $&vgsbq"
  echo "vgsa_{$tag}_ut = $&vgsa_ut"
  echo "vgsaq_{$tag}_ut = $&vgsaq_ut"
  echo "vsgpm_{$tag}_mv = $&vsgpm"
  echo "vgspair_{$tag}_mv = $&vgspair"
  echo "vgspairq_{$tag}_mv = $&vgspairq"
  echo "offset_{$tag}_mv = $&offset"
  echo "offsetq_{$tag}_mv = $&offsetq"

  * gm at 1 Hz, which sets f0
  destroy all
  ac lin 1 1 1
  let gm     = real(i(vgout))
  let gm_ns  = 1e9*gm
  let gmq_ns = 1e9*real(i(vgqout))
  let ratio  = gmq_ns/gm_ns
  let density = (gmq_ns/$itailq)/(gm_ns/$itail)
  let f0     = gm/(2*pi*$c_node)
  set f0     = "$&f0"
  echo "gm_{$tag}_ns = $&gm_ns"
  echo "gmq_{$tag}_ns = $&gmq_ns"
  echo "gmq_gm_{$tag} = $&ratio"
  echo "gm_density_{$tag} = $&density"

  * gm phase lag at f0
  destroy all
  ac lin 1 $f0 $f0
  let lag  = -180/pi*ph(i(vgout))
  let lagq = -180/pi*ph(i(vgqout))
  echo "lag_{$tag}_deg = $&lag"
  echo "lagq_{$tag}_deg = $&lagq"

  * output conductance, inputs quiet and the held output driven
  alter vgp acmag = 0
  alter vgn acmag = 0
  alter vgout acmag = 1
  alter vgqout acmag = 1
  destroy all
  ac lin 1 1 1
  let go_ps  = -1e12*real(i(vgout))
  let goq_ps = -1e12*real(i(vgqout))
  echo "go_{$tag}_ps = $&go_ps"
  echo "goq_{$tag}_ps = $&goq_ps"
  alter vgp acmag = 0.5
  alter vgn acmag = 0.5
  alter vgout acmag = 0
  alter vgqout acmag = 0

  * input noise density of each follower
  destroy all
  noise v(fout) vfin lin 1 10 10
  let n10 = 1e9*inoise_spectrum
  echo "inoise_10hz_{$tag}_nv = $&n10"
  destroy all
  noise v(fout) vfin lin 1 10k 10k
  let n10k = 1e9*inoise_spectrum
  echo "inoise_10khz_{$tag}_nv = $&n10k"
  destroy all
  noise v(fqout) vfqin lin 1 10 10
  let n10 = 1e9*inoise_spectrum
  echo "inoiseq_10hz_{$tag}_nv = $&n10"
  destroy all
  noise v(fqout) vfqin lin 1 10k 10k
  let n10k = 1e9*inoise_spectrum
  echo "inoiseq_10khz_{$tag}_nv = $&n10k"

  * input noise from 1 Hz to 80 kHz
  destroy all
  noise v(fout) vfin dec 20 1 80k
  let total = 1e6*inoise_total
  echo "inoise_{$tag}_uvrms = $&total"
  destroy all
  noise v(fqout) vfqin dec 20 1 80k
  let total = 1e6*inoise_total
  echo "inoiseq_{$tag}_uvrms = $&total"
end
.endc
.end

* DIGSOS bias_char: bias reference and tail bank characterisation
* ============================================================================
* bias_char.sp              pin voltages, copy ratios and tail headroom
* ============================================================================

.include $ROOT/benches/settings.spice

* setting 0 is 500 Hz, setting 1 is 8 kHz
.param setting = 0
.param i_f     = {setting == 0 ? if_500 : if_8k}
.param i_q     = {setting == 0 ? iq_500 : iq_8k}

* supply and thermal voltage
Vdd      vdd      0        {vdd}
Bthermal ut       0        v = 8.617333e-5*(temper + 273.15)

* ----------------------------------------------------------------------------
* Bias chain
* ----------------------------------------------------------------------------

* pins, each a mirror output: Early voltage 5 V, pad 1 pF
Iif      0        if_src   {i_f}
Rif      if_src   0        {5/i_f}
Cif      if_src   0        1p
Vif      if_src   if       0
Iiq      0        iq_src   {i_q}
Riq      iq_src   0        {5/i_q}
Ciq      iq_src   0        1p
Viq      iq_src   iq       0

* trim lines at the reset code
.include $ROOT/benches/trim_lines.spice

* sink currents sensed between the blocks
xbias    if iq f_sink q_sink trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd 0
+        bias_ref
Vfsink   f_diode  f_sink   0
Vqsink   q_diode  q_sink   0
xtails   vdd f_diode q_diode tail1 tail2 tailq    tail_bank

* tails held at 0.95 V, an OTA input at 0.5 V plus a pair VGS
Vtail1   tail1    0        0.95
Vtail2   tail2    0        0.95
Vtailq   tailq    0        0.95

.control
set num_threads=1

* Every analysis starts from an empty plot list, so that a failed run
* prints an empty figure instead of the previous setting's value.
foreach tag 500 8k
  if $tag eq 8k
    alterparam setting = 1
    reset
  end

  * operating point at the nominal tail voltage
  destroy all
  op
  let i_if      = i(vif)
  let i_iq      = i(viq)
  let if_na     = 1e9*i_if
  let iq_na     = 1e9*i_iq
  let vif_mv    = 1000*v(if)
  let viq_mv    = 1000*v(iq)
  let sinkf     = i(vfsink)/i_if
  let sinkq     = i(vqsink)/i_iq
  let copy1     = i(vtail1)/i_if
  let copy2     = i(vtail2)/i_if
  let copyq     = i(vtailq)/i_iq
  let ratio     = i(vtailq)/i(vtail1)
  let ratio_pin = i_iq/i_if
  let ratio_ref = sinkq/sinkf
  let ratio_bank = (copyq/sinkq)/(copy1/sinkf)
  let vsgf_mv   = 1000*(v(vdd) - v(f_diode))
  let vsgq_mv   = 1000*(v(vdd) - v(q_diode))
  let vsgf_ut   = (v(vdd) - v(f_diode))/v(ut)
  let vsgq_ut   = (v(vdd) - v(q_diode))/v(ut)
  let tail_ut   = (v(vdd) - v(tail1))/v(ut)
  let vdsf_mv   = 1000*(v(f_sink) - v(xbias.f_mid))
  let vdsq_mv   = 1000*(v(q_sink) - v(xbias.q_mid))
  let marginf   = 1000*(v(f_sink) - v(xbias.f_mid) - 4*v(ut))
  let marginq   = 1000*(v(q_sink) - v(xbias.q_mid) - 4*v(ut))
  let midf_ut   = v(xbias.f_mid)/v(ut)
  let gatef_ut  = v(xbias.f_gate)/v(ut)
  let itail1    = i(vtail1)
  set itail1    = "$&itail1"
  echo "if_{$tag}_na = $&if_na"
  echo "iq_{$tag}_na = $&iq_na"
  echo "vif_{$tag}_mv = $&vif_mv"
  echo "viq_{$tag}_mv = $&viq_mv"
  echo "sinkf_{$tag} = $&sinkf"
  echo "sinkq_{$tag} = $&sinkq"
  echo "copy1_{$tag} = $&copy1"
  echo "copy2_{$tag} = $&copy2"
  echo "copyq_{$tag} = $&copyq"
  echo "iq_if_tail_{$tag} = $&ratio"
  echo "iq_if_pin_{$tag} = $&ratio_pin"
  echo "ratio_ref_{$tag} = $&ratio_ref"
  echo "ratio_bank_{$tag} = $&ratio_bank"
  echo "vsgf_{$tag}_mv = $&vsgf_mv"
  echo "vsgq_{$tag}_mv = $&vsgq_mv"
  echo "vsgf_{$tag}_ut = $&vsgf_ut"
  echo "vsgq_{$tag}_ut = $&vsgq_ut"
  echo "vsd_tail_{$tag}_ut = $&tail_ut"
  echo "vds_sinkf_{$tag}_mv = $&vdsf_mv"
  echo "vds_sinkq_{$tag}_mv = $&vdsq_mv"
  echo "margin_sinkf_{$tag}_mv = $&marginf"
  echo "margin_sinkq_{$tag}_mv = $&marginq"
  echo "vds_bottomf_{$tag}_ut = $&midf_ut"
  echo "vgs_bottomf_{$tag}_ut = $&gatef_ut"

  * tail output resistance from a second point at 0.8 V
  alter vtail1 dc = 0.8
  destroy all
  op
  let rout    = 1e-9*(0.95 - 0.8)/(i(vtail1) - $itail1)
  let early   = 1e9*rout*$itail1
  echo "rout_tail1_{$tag}_gohm = $&rout"
  echo "early_tail1_{$tag}_v = $&early"
  alter vtail1 dc = 0.95
end
.endc
.end

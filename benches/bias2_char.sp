* DIGSOS bias2_char: both output pairs of the band4 bias reference
* ============================================================================
* bias2_char.sp             sink copies, IQ/IF and the pair-to-pair copy
* ============================================================================

.include $ROOT/benches/settings.spice

* setting 0 is 500 Hz, setting 1 is 8 kHz
.param setting = 0
.param i_f     = {setting == 0 ? if_500 : if_8k}
.param i_q     = {setting == 0 ? iq_500 : iq_8k}

Vdd      vdd      0        {vdd}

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

* Each pair sinks from a tail bank of its own, as in bias2, so both see
* the diode voltages that they run at in band4.
xbias    if iq f_sink q_sink f_sink2 q_sink2 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0
+        vdd 0 bias_ref2
Vfsink   f_diode  f_sink   0
Vqsink   q_diode  q_sink   0
Vfsink2  f_diode2 f_sink2  0
Vqsink2  q_diode2 q_sink2  0
xtailsa  vdd f_diode q_diode tail1a tail2a tailqa      tail_bank
xtailsb  vdd f_diode2 q_diode2 tail1b tail2b tailqb   tail_bank

* tails held at 0.95 V, an OTA input at 0.5 V plus a pair VGS
Vtail1a  tail1a   0        0.95
Vtail2a  tail2a   0        0.95
Vtailqa  tailqa   0        0.95
Vtail1b  tail1b   0        0.95
Vtail2b  tail2b   0        0.95
Vtailqb  tailqb   0        0.95

.control
set num_threads=1

* Every setting starts from an empty plot list, so that a failed op prints
* an empty figure instead of the previous setting's value.
foreach tag 500 8k
  if $tag eq 8k
    alterparam setting = 1
    reset
  end

  destroy all
  op

  * sink over pin, each pair
  let i_if      = i(vif)
  let i_iq      = i(viq)
  let if_na     = 1e9*i_if
  let iq_na     = 1e9*i_iq
  let sinkf     = i(vfsink)/i_if
  let sinkq     = i(vqsink)/i_iq
  let sinkf2    = i(vfsink2)/i_if
  let sinkq2    = i(vqsink2)/i_iq
  echo "if_{$tag}_na = $&if_na"
  echo "iq_{$tag}_na = $&iq_na"
  echo "sinkf_{$tag} = $&sinkf"
  echo "sinkq_{$tag} = $&sinkq"
  echo "sinkf2_{$tag} = $&sinkf2"
  echo "sinkq2_{$tag} = $&sinkq2"

  * IQ/IF error of each pair
  let ratio1    = sinkq/sinkf
  let ratio2    = sinkq2/sinkf2
  echo "ratio_ref_{$tag} = $&ratio1"
  echo "ratio_ref2_{$tag} = $&ratio2"

  * second pair over the first, and whichever of the two lies farther from 1
  let copyf     = i(vfsink2)/i(vfsink)
  let copyq     = i(vqsink2)/i(vqsink)
  let wider     = abs(copyf - 1) ge abs(copyq - 1)
  let worst     = wider*copyf + (1 - wider)*copyq
  echo "pair_copyf_{$tag} = $&copyf"
  echo "pair_copyq_{$tag} = $&copyq"
  echo "pair_copy_{$tag} = $&worst"

  * sink drain headroom over the fixed bottoms
  let vdsf_mv   = 1000*(v(f_sink) - v(xbias.f_mid))
  let vdsf2_mv  = 1000*(v(f_sink2) - v(xbias.f2_mid))
  echo "vds_sinkf_{$tag}_mv = $&vdsf_mv"
  echo "vds_sinkf2_{$tag}_mv = $&vdsf2_mv"
end
.endc
.end

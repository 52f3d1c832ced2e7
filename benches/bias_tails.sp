* DIGSOS bias_tails: tail currents of the bias macro
* ============================================================================
* bias_tails.sp             bias tail currents and IQ/IF through the macro
* ============================================================================

.include $ROOT/benches/settings.spice

* setting 0 is 500 Hz, setting 1 is 8 kHz
.param setting = 0
.param i_f     = {setting == 0 ? if_500 : if_8k}
.param i_q     = {setting == 0 ? iq_500 : iq_8k}

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Pins and trim lines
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

* reset code
.include $ROOT/benches/trim_lines.spice

* ----------------------------------------------------------------------------
* Bias macro, tails held at 0.95 V
* ----------------------------------------------------------------------------

xbias    if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1 tail2 tailq vdd 0
+        bias

Vtail1   tail1    0        0.95
Vtail2   tail2    0        0.95
Vtailq   tailq    0        0.95

.control
set num_threads=1

* Each setting clears the plots first, so a failed op prints an empty
* figure rather than the last setting's value.
foreach tag 500 8k
  if $tag eq 8k
    alterparam setting = 1
    reset
  end

  destroy all
  op

  * pin and tail currents
  let i_if      = i(vif)
  let i_iq      = i(viq)
  let if_na     = 1e9*i_if
  let iq_na     = 1e9*i_iq
  let tail1_na  = 1e9*i(vtail1)
  let tail2_na  = 1e9*i(vtail2)
  let tailq_na  = 1e9*i(vtailq)
  echo "pin_if_{$tag}_na = $&if_na"
  echo "pin_iq_{$tag}_na = $&iq_na"
  echo "tail1_{$tag}_na = $&tail1_na"
  echo "tail2_{$tag}_na = $&tail2_na"
  echo "tailq_{$tag}_na = $&tailq_na"

  * copies and IQ/IF error
  let copy1     = i(vtail1)/i_if
  let copy2     = i(vtail2)/i_if
  let copyq     = i(vtailq)/i_iq
  let ratio     = (i(vtailq)/i(vtail1))/(i_iq/i_if)
  echo "tails_copy1_{$tag} = $&copy1"
  echo "tails_copy2_{$tag} = $&copy2"
  echo "tails_copyq_{$tag} = $&copyq"
  echo "tails_ratio_{$tag} = $&ratio"
end
.endc
.end

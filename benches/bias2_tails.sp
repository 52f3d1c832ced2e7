* DIGSOS bias2_tails: tail currents of the band4 bias macro
* ============================================================================
* bias2_tails.sp            both banks' tails and IQ/IF through bias2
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

xbias    if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1a tail2a tailqa tail1b
+        tail2b tailqb vdd 0 bias2

Vtail1a  tail1a   0        0.95
Vtail2a  tail2a   0        0.95
Vtailqa  tailqa   0        0.95
Vtail1b  tail1b   0        0.95
Vtail2b  tail2b   0        0.95
Vtailqb  tailqb   0        0.95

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
  let tail1a_na = 1e9*i(vtail1a)
  let tail2a_na = 1e9*i(vtail2a)
  let tailqa_na = 1e9*i(vtailqa)
  let tail1b_na = 1e9*i(vtail1b)
  let tail2b_na = 1e9*i(vtail2b)
  let tailqb_na = 1e9*i(vtailqb)
  echo "pin_if_{$tag}_na = $&if_na"
  echo "pin_iq_{$tag}_na = $&iq_na"
  echo "tail1a_{$tag}_na = $&tail1a_na"
  echo "tail2a_{$tag}_na = $&tail2a_na"
  echo "tailqa_{$tag}_na = $&tailqa_na"
  echo "tail1b_{$tag}_na = $&tail1b_na"
  echo "tail2b_{$tag}_na = $&tail2b_na"
  echo "tailqb_{$tag}_na = $&tailqb_na"

  * copies and IQ/IF error of each bank
  let copy1a    = i(vtail1a)/i_if
  let copy2a    = i(vtail2a)/i_if
  let copyqa    = i(vtailqa)/i_iq
  let copy1b    = i(vtail1b)/i_if
  let copy2b    = i(vtail2b)/i_if
  let copyqb    = i(vtailqb)/i_iq
  let ratio_a   = (i(vtailqa)/i(vtail1a))/(i_iq/i_if)
  let ratio_b   = (i(vtailqb)/i(vtail1b))/(i_iq/i_if)
  echo "tails_copy1a_{$tag} = $&copy1a"
  echo "tails_copy2a_{$tag} = $&copy2a"
  echo "tails_copyqa_{$tag} = $&copyqa"
  echo "tails_copy1b_{$tag} = $&copy1b"
  echo "tails_copy2b_{$tag} = $&copy2b"
  echo "tails_copyqb_{$tag} = $&copyqb"
  echo "tails_ratio_a_{$tag} = $&ratio_a"
  echo "tails_ratio_b_{$tag} = $&ratio_b"

  * section b over section a, through both banks
  let split_f   = i(vtail1b)/i(vtail1a)
  let split_q   = i(vtailqb)/i(vtailqa)
  echo "tails_split_f_{$tag} = $&split_f"
  echo "tails_split_q_{$tag} = $&split_q"
end
.endc
.end

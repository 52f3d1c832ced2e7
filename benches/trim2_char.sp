* DIGSOS trim2_char: trim law of both output pairs of bias_ref2
* ============================================================================
* trim2_char.sp             k at every code, steps and off-state error
* ============================================================================

.include $ROOT/benches/settings.spice

* setting 0 is 500 Hz, setting 1 is 8 kHz
.param setting   = 0
.param i_f       = {setting == 0 ? if_500 : if_8k}
.param i_q       = {setting == 0 ? iq_500 : iq_8k}

* Branch currents must resolve far below a 50 pA step.
.option abstol=1e-16

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias reference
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

* sinks held where the tail bank diodes sit
Vfsink   f_sink   0        {vdd - 0.3}
Vqsink   q_sink   0        {vdd - 0.3}
Vfsink2  f_sink2  0        {vdd - 0.3}
Vqsink2  q_sink2  0        {vdd - 0.3}

* trim lines from trim_code
.param   trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param   trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param   trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param   trim_bit0 = {trim_code - 2*floor(trim_code/2)}
Vtrim3   trim3    0        {vdd*trim_bit3}
Vtrim2   trim2    0        {vdd*trim_bit2}
Vtrim1   trim1    0        {vdd*trim_bit1}
Vtrim0   trim0    0        {vdd*trim_bit0}
Vtrimb3  trimb3   0        {vdd*(1 - trim_bit3)}
Vtrimb2  trimb2   0        {vdd*(1 - trim_bit2)}
Vtrimb1  trimb1   0        {vdd*(1 - trim_bit1)}
Vtrimb0  trimb0   0        {vdd*(1 - trim_bit0)}

xbias    if iq f_sink q_sink f_sink2 q_sink2 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0
+        vdd 0 bias_ref2

* ----------------------------------------------------------------------------
* Off-switch replicas
* ----------------------------------------------------------------------------

* As in trim_char, each F steering and dump switch of both pairs has a
* replica of its size with its gate at vss, its outer end at the sink or
* vdd and its inner end copied from the group node, so the replicas pass
* what the real switches pass when off.
Erep3    rep3     0        xbias.f_group3 0 1
Erep2    rep2     0        xbias.f_group2 0 1
Erep1    rep1     0        xbias.f_group1 0 1
Erep0    rep0     0        xbias.f_group0 0 1
Vrsink3  rsink3   0        {vdd - 0.3}
Vrsink2  rsink2   0        {vdd - 0.3}
Vrsink1  rsink1   0        {vdd - 0.3}
Vrsink0  rsink0   0        {vdd - 0.3}
Vrgroup3 rgroup3  rep3     0
Vrgroup2 rgroup2  rep2     0
Vrgroup1 rgroup1  rep1     0
Vrgroup0 rgroup0  rep0     0
xrsteer3 rsink3   0        rep3     0  sg13_lv_nmos w=0.3u l=0.3u
xrsteer2 rsink2   0        rep2     0  sg13_lv_nmos w=0.3u l=0.3u
xrsteer1 rsink1   0        rep1     0  sg13_lv_nmos w=0.3u l=0.3u
xrsteer0 rsink0   0        rep0     0  sg13_lv_nmos w=0.3u l=0.3u
xrdump3  vdd      0        rgroup3  0  sg13_lv_nmos w=0.3u l=0.3u
xrdump2  vdd      0        rgroup2  0  sg13_lv_nmos w=0.3u l=0.3u
xrdump1  vdd      0        rgroup1  0  sg13_lv_nmos w=0.3u l=0.3u
xrdump0  vdd      0        rgroup0  0  sg13_lv_nmos w=0.3u l=0.3u

Esrep3   srep3    0        xbias.f2_group3 0 1
Esrep2   srep2    0        xbias.f2_group2 0 1
Esrep1   srep1    0        xbias.f2_group1 0 1
Esrep0   srep0    0        xbias.f2_group0 0 1
Vssink3  ssink3   0        {vdd - 0.3}
Vssink2  ssink2   0        {vdd - 0.3}
Vssink1  ssink1   0        {vdd - 0.3}
Vssink0  ssink0   0        {vdd - 0.3}
Vsgroup3 sgroup3  srep3    0
Vsgroup2 sgroup2  srep2    0
Vsgroup1 sgroup1  srep1    0
Vsgroup0 sgroup0  srep0    0
xssteer3 ssink3   0        srep3    0  sg13_lv_nmos w=0.3u l=0.3u
xssteer2 ssink2   0        srep2    0  sg13_lv_nmos w=0.3u l=0.3u
xssteer1 ssink1   0        srep1    0  sg13_lv_nmos w=0.3u l=0.3u
xssteer0 ssink0   0        srep0    0  sg13_lv_nmos w=0.3u l=0.3u
xsdump3  vdd      0        sgroup3  0  sg13_lv_nmos w=0.3u l=0.3u
xsdump2  vdd      0        sgroup2  0  sg13_lv_nmos w=0.3u l=0.3u
xsdump1  vdd      0        sgroup1  0  sg13_lv_nmos w=0.3u l=0.3u
xsdump0  vdd      0        sgroup0  0  sg13_lv_nmos w=0.3u l=0.3u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* k at every code, 500 Hz setting
* ----------------------------------------------------------------------------

let kf  = vector(16)
let kq  = vector(16)
let kf2 = vector(16)
let kq2 = vector(16)
let sink_f  = vector(16)
let sink_f2 = vector(16)
let leak_0   = vector(1)
let leak_15  = vector(1)
let leak2_0  = vector(1)
let leak2_15 = vector(1)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim_code = $code
  reset
  op
  let const.kf[$code]  = -i(vfsink)/i(vif)
  let const.kq[$code]  = -i(vqsink)/i(viq)
  let const.kf2[$code] = -i(vfsink2)/i(vif)
  let const.kq2[$code] = -i(vqsink2)/i(viq)
  let const.sink_f[$code]  = -i(vfsink)
  let const.sink_f2[$code] = -i(vfsink2)

  * off-state currents at both ends of the code range
  if $code eq 0
    let const.leak_0[0]  = -(i(vrsink3) + i(vrsink2) + i(vrsink1) + i(vrsink0))
    let const.leak2_0[0] = -(i(vssink3) + i(vssink2) + i(vssink1) + i(vssink0))
  end
  if $code eq 15
    let const.leak_15[0]  = -(i(vrgroup3) + i(vrgroup2) + i(vrgroup1) + i(vrgroup0))
    let const.leak2_15[0] = -(i(vsgroup3) + i(vsgroup2) + i(vsgroup1) + i(vsgroup0))
  end
  destroy all
end
setplot const

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kf_code  = kf[$code]
  let kq_code  = kq[$code]
  let kf2_code = kf2[$code]
  let kq2_code = kq2[$code]
  echo "k_f_$code = $&kf_code"
  echo "k_q_$code = $&kq_code"
  echo "k_f2_$code = $&kf2_code"
  echo "k_q2_$code = $&kq2_code"
end

* steps in units of the nominal 1/50, the least and largest of all four sinks
let steps_f  = 50*(kf[1,15] - kf[0,14])
let steps_q  = 50*(kq[1,15] - kq[0,14])
let steps_f2 = 50*(kf2[1,15] - kf2[0,14])
let steps_q2 = 50*(kq2[1,15] - kq2[0,14])
let low_1  = (vecmin(steps_f) + vecmin(steps_q) - abs(vecmin(steps_f) - vecmin(steps_q)))/2
let low_2  = (vecmin(steps_f2) + vecmin(steps_q2) - abs(vecmin(steps_f2) - vecmin(steps_q2)))/2
let high_1 = (vecmax(steps_f) + vecmax(steps_q) + abs(vecmax(steps_f) - vecmax(steps_q)))/2
let high_2 = (vecmax(steps_f2) + vecmax(steps_q2) + abs(vecmax(steps_f2) - vecmax(steps_q2)))/2
let step_min = (low_1 + low_2 - abs(low_1 - low_2))/2
let step_max = (high_1 + high_2 + abs(high_1 - high_2))/2
let k_f_reset  = kf[7]
let k_q_reset  = kq[7]
let k_f2_reset = kf2[7]
let k_q2_reset = kq2[7]
echo "step_min_1 = $&low_1"
echo "step_min_2 = $&low_2"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "k_f_reset = $&k_f_reset"
echo "k_q_reset = $&k_q_reset"
echo "k_f2_reset = $&k_f2_reset"
echo "k_q2_reset = $&k_q2_reset"

* Q follows k_q/k_f, so its change from the reset code is the ratio error.
let ratio  = (kq/kf)/(kq[7]/kf[7]) - 1
let ratio2 = (kq2/kf2)/(kq2[7]/kf2[7]) - 1
let ratio_high = (vecmax(ratio) + vecmax(ratio2) + abs(vecmax(ratio) - vecmax(ratio2)))/2
let ratio_low  = -(vecmin(ratio) + vecmin(ratio2) - abs(vecmin(ratio) - vecmin(ratio2)))/2
let ratio_error_pct = 50*(ratio_high + ratio_low + abs(ratio_high - ratio_low))
echo "ratio_error_pct = $&ratio_error_pct"

* second pair's k over the first's, lowest and highest over every code
let split_f = kf2/kf
let split_q = kq2/kq
let split_low  = (vecmin(split_f) + vecmin(split_q) - abs(vecmin(split_f) - vecmin(split_q)))/2
let split_high = (vecmax(split_f) + vecmax(split_q) + abs(vecmax(split_f) - vecmax(split_q)))/2
echo "pair_split_low = $&split_low"
echo "pair_split_high = $&split_high"

* ----------------------------------------------------------------------------
* Off-state error, 500 Hz setting
* ----------------------------------------------------------------------------

* At code 0 the off steering switches take current from the sink. At code
* 15 the off dump switches take it from the groups, which the sink supplies.
let step_f  = (sink_f[15] - sink_f[0])/15
let step_f2 = (sink_f2[15] - sink_f2[0])/15
let off_0   = abs(leak_0/step_f)
let off_15  = abs(leak_15/step_f)
let off2_0  = abs(leak2_0/step_f2)
let off2_15 = abs(leak2_15/step_f2)
let off_1 = (off_0 + off_15 + abs(off_0 - off_15))/2
let off_2 = (off2_0 + off2_15 + abs(off2_0 - off2_15))/2
let off_error = (off_1 + off_2 + abs(off_1 - off_2))/2
let step_pa  = 1e12*step_f
let step2_pa = 1e12*step_f2
echo "step_500_pa = $&step_pa"
echo "step2_500_pa = $&step2_pa"
echo "off_error_0 = $&off_0"
echo "off_error_15 = $&off_15"
echo "off_error2_0 = $&off2_0"
echo "off_error2_15 = $&off2_15"
echo "off_error_steps = $&off_error"

* ----------------------------------------------------------------------------
* Steps on the 8 kHz setting
* ----------------------------------------------------------------------------

alterparam setting = 1
let kf8  = vector(16)
let kq8  = vector(16)
let kf28 = vector(16)
let kq28 = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim_code = $code
  reset
  op
  let const.kf8[$code]  = -i(vfsink)/i(vif)
  let const.kq8[$code]  = -i(vqsink)/i(viq)
  let const.kf28[$code] = -i(vfsink2)/i(vif)
  let const.kq28[$code] = -i(vqsink2)/i(viq)
  destroy all
end
setplot const
let steps_f8  = 50*(kf8[1,15] - kf8[0,14])
let steps_q8  = 50*(kq8[1,15] - kq8[0,14])
let steps_f28 = 50*(kf28[1,15] - kf28[0,14])
let steps_q28 = 50*(kq28[1,15] - kq28[0,14])
let low_1  = (vecmin(steps_f8) + vecmin(steps_q8) - abs(vecmin(steps_f8) - vecmin(steps_q8)))/2
let low_2  = (vecmin(steps_f28) + vecmin(steps_q28) - abs(vecmin(steps_f28) - vecmin(steps_q28)))/2
let high_1 = (vecmax(steps_f8) + vecmax(steps_q8) + abs(vecmax(steps_f8) - vecmax(steps_q8)))/2
let high_2 = (vecmax(steps_f28) + vecmax(steps_q28) + abs(vecmax(steps_f28) - vecmax(steps_q28)))/2
let step_min_8k = (low_1 + low_2 - abs(low_1 - low_2))/2
let step_max_8k = (high_1 + high_2 + abs(high_1 - high_2))/2
let k_f_reset_8k  = kf8[7]
let k_q_reset_8k  = kq8[7]
let k_f2_reset_8k = kf28[7]
let k_q2_reset_8k = kq28[7]
echo "step_min_1_8k = $&low_1"
echo "step_min_2_8k = $&low_2"
echo "step_min_8k = $&step_min_8k"
echo "step_max_8k = $&step_max_8k"
echo "k_f_reset_8k = $&k_f_reset_8k"
echo "k_q_reset_8k = $&k_q_reset_8k"
echo "k_f2_reset_8k = $&k_f2_reset_8k"
echo "k_q2_reset_8k = $&k_q2_reset_8k"
.endc
.end

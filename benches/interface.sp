* DIGSOS interface: trim register RTL driving bias_ref
* ============================================================================
* interface.sp              trim_ctrl under d_cosim with bias_ref
* ============================================================================

.include $ROOT/benches/settings.spice
.param i_f = {if_8k}  i_q = {iq_8k}

* Branch currents must resolve far below a 0.8 nA step.
.option abstol=1e-16

* The bridges hold every control line low through the operating point,
* which cuts off every group, and bias_ref then needs 300 us to come within
* 0.001 steps. The reset slot is therefore twice as long as a load slot.
.param hold   = 400u
.param slot   = 200u
.csparam hold = {hold}
.csparam slot = {slot}
.param edge   = 1n

* code bus moves, 2 us after each load
.param move1  = {hold + 7u}
.param move2  = {hold + 1*slot + 7u}
.param move3  = {hold + 2*slot + 7u}
.param move4  = {hold + 3*slot + 7u}
.param move5  = {hold + 4*slot + 7u}
.param move6  = {hold + 5*slot + 7u}

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Register stimulus
* ----------------------------------------------------------------------------

* rst_n falls at 1 us and not at time zero, because the register acts on
* its falling edge and a line held low from the start gives none.
Vrst     rst_n    0        pwl(0 {vdd} 1u {vdd} {1u + edge} 0 75u 0 {75u + edge} {vdd})

* Two clock edges a slot, 3 us and half a slot after its start. load is
* high around the first alone, so the second must leave the code as it is.
Vclk     clk      0        pulse(0 {vdd} 3u {edge} {edge} {slot/4} {slot/2})
Vload    load     0        pulse(0 {vdd} {hold + 1u} {edge} {edge} 4u {slot})

* code bus, 0 1 2 4 8 7 15
Vcode3   code3    0        pwl(0 0 {move4} 0 {move4 + edge} {vdd} {move5} {vdd} {move5 + edge} 0
+                              {move6} 0 {move6 + edge} {vdd})
Vcode2   code2    0        pwl(0 0 {move3} 0 {move3 + edge} {vdd} {move4} {vdd} {move4 + edge} 0
+                              {move5} 0 {move5 + edge} {vdd})
Vcode1   code1    0        pwl(0 0 {move2} 0 {move2 + edge} {vdd} {move3} {vdd} {move3 + edge} 0
+                              {move5} 0 {move5 + edge} {vdd})
Vcode0   code0    0        pwl(0 0 {move1} 0 {move1 + edge} {vdd} {move2} {vdd} {move2 + edge} 0
+                              {move5} 0 {move5 + edge} {vdd})

* ----------------------------------------------------------------------------
* Trim register
* ----------------------------------------------------------------------------

* Node order is the bus order of benches/trim_ctrl_cosim.sv, most
* significant bit first.
adigin   [clk rst_n load code3 code2 code1 code0]
+        [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d]  logic_in
atrim    [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d]
+        [trim3_d trim2_d trim1_d trim0_d trimb3_d trimb2_d trimb1_d trimb0_d]  trim_logic
adigout  [trim3_d trim2_d trim1_d trim0_d trimb3_d trimb2_d trimb1_d trimb0_d]
+        [trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0]  logic_out

.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_ctrl_cosim.vvp"]
.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Edges of sg13g2_dfrbp_1 Q in the typical Liberty (1.2 V, 25 C) at 1 fF,
* near the two 0.3/0.3 um switch gates a line drives, and the fastest
* clock: 20 ps rise and 16 ps fall from 20 to 80 %, which are 33 ps and
* 27 ps over the full swing that dac_bridge ramps.
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise=33p t_fall=27p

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

xbias    if iq f_sink q_sink trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd 0
+        bias_ref

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reset slot, then one code a slot
* ----------------------------------------------------------------------------

let stop = hold + 7*slot
save vif#branch viq#branch vfsink#branch vqsink#branch
tran 1u $&stop

* Every slot is read half a load slot before its end and again just
* before its end, 99 us later. A read is set to zero before its measure,
* which leaves it at zero if the measure fails.
let ratio_f = -vfsink#branch/vif#branch
let ratio_q = -vqsink#branch/viq#branch
compose codes values 7 0 1 2 4 8 7 15
let f_mid = vector(8)
let f_end = vector(8)
let q_mid = vector(8)
let q_end = vector(8)
foreach index 0 1 2 3 4 5 6 7
  let t_end = hold + $index*slot - 1e-6
  let t_mid = hold + ($index - 0.5)*slot
  let read = 0
  meas tran read find ratio_f at=$&t_mid > /dev/null
  let f_mid[$index] = read
  let read = 0
  meas tran read find ratio_f at=$&t_end > /dev/null
  let f_end[$index] = read
  let read = 0
  meas tran read find ratio_q at=$&t_mid > /dev/null
  let q_mid[$index] = read
  let read = 0
  meas tran read find ratio_q at=$&t_end > /dev/null
  let q_end[$index] = read
end
let missing = 8*mean((f_mid eq 0) + (f_end eq 0) + (q_mid eq 0) + (q_end eq 0))

* ----------------------------------------------------------------------------
* k against the trim law
* ----------------------------------------------------------------------------

* Slot 0 holds the reset code, so k is each end read over slot 0's.
let loaded  = codes[1,7]
let law     = (43 + loaded)/50
let k_f     = f_end[1,7]/f_end[0]
let k_q     = q_end[1,7]/q_end[0]
let error_f = 50*abs(k_f - law)
let error_q = 50*abs(k_q - law)
let high_f  = vecmax(error_f)
let high_q  = vecmax(error_q)
let k_error_max = (high_f + high_q + abs(high_f - high_q))/2

* nearest code on the law, held to 0 to 15
let near_f = floor(50*k_f - 43 + 0.5)
let near_q = floor(50*k_q - 43 + 0.5)
let near_f = near_f - (near_f gt 15)*(near_f - 15) - (near_f lt 0)*near_f
let near_q = near_q - (near_q gt 15)*(near_q - 15) - (near_q lt 0)*near_q
let wrong  = ((near_f ne loaded) + (near_q ne loaded)) gt 0
let order_failures = floor(7*mean(wrong) + 0.5)

* change between the two reads of a slot, in steps
let drift_f = 50*abs(f_end - f_mid)/f_end[0]
let drift_q = 50*abs(q_end - q_mid)/q_end[0]
let high_f  = vecmax(drift_f)
let high_q  = vecmax(drift_q)
let settle_steps_max = (high_f + high_q + abs(high_f - high_q))/2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A missing read blanks every figure, which fails the run.
if missing gt 0
  echo "interface: $&missing reads failed"
  unlet k_f k_q k_error_max order_failures settle_steps_max f_end q_end
end

foreach index 1 2 3 4 5 6 7
  let code = codes[$index]
  let k_f_code = f_end[$index]/f_end[0]
  let k_q_code = q_end[$index]/q_end[0]
  echo "k_f_c$&code = $&k_f_code"
  echo "k_q_c$&code = $&k_q_code"
end
let k_f_reset = f_end[0]
let k_q_reset = q_end[0]
echo "k_f_reset = $&k_f_reset"
echo "k_q_reset = $&k_q_reset"
echo "settle_steps_max = $&settle_steps_max"
echo "k_error_max = $&k_error_max"
echo "order_failures = $&order_failures"
.endc
.end

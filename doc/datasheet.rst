.. ===========================================================================
.. datasheet.rst              DIGSOS second-order section datasheet
.. ===========================================================================

==========================================
DIGSOS subthreshold second-order section
==========================================

1. Description
==============

DIGSOS is a continuous-time second-order section of the Lyon–Mead kind,
built in subthreshold gm-C form with a lowpass and a bandpass output. It is
made for the always-on acoustic and vibration channel of a sensor chip. Two
bias pin currents set its response: IF tunes f0 from 500 Hz to 8 kHz and IQ
sets Q, which is held near 2. The section draws 0.388 uW at tt on the
8 kHz setting (power8k, run S of section 6.1, extracted) and contains no
clock.

It is built on IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors
at a 1.2 V supply. The three OTAs, their bias mirrors and the node
capacitors are drawn from the kit's PCells. Every figure in this datasheet
says whether it comes from the extracted netlists of the drawn cells, from
the schematic or from the model, and names the run that printed it. The
wiring between the blocks is not drawn, so it keeps its estimated loads in
every extracted figure.

2. Block diagram
================

Two follower-integrators in cascade give the lowpass response. A third
wide-range OTA (OTAQ) feeds the difference of the two integrator outputs
back into the first node, which sets Q. The bandpass output is read
differentially as BP − LP.

::

   IF ──►┌──────────┐ f_sink ┌───────────┐ tail1, tail2 ──► OTA1, OTA2
   IQ ──►│ bias_ref │───────►│ tail_bank │ tailq ─────────► OTAQ
 trim ──►└──────────┘ q_sink └───────────┘
 (8 lines)  k(c) = (43 + c)/50 on both sinks

   IN ──►(+)OTA1──┬─────────────►(+)OTA2──┬──────────► LP
       ┌─►(−)     │ BP               ┌─►(−)│
       └──────────┤ node_cap         └─────┤ node_cap
                  │ 5 pF to VDD            │ 5 pF to VDD
                  │ 5 pF to VSS            │ 5 pF to VSS
                  └──(+)OTAQ(−)◄───────────┘
                       out ──► BP

With G the transconductance of each integrator OTA, G3 that of OTAQ and C
the node capacitance, the lowpass response is

.. math::

   H_{LP}(s) = \frac{1}{\tau^2 s^2 + (2 - G_3/G)\,\tau s + 1},
   \qquad \tau = C/G .

In weak inversion G3/G = IQ/IF, so Q = 1/(2 − IQ/IF) and f0 is proportional
to IF. The bandpass output BP − LP has a gain of Q at f0.

3. Pins
=======

The pins are listed below in the order of the ``digsos`` subcircuit. The
bias pin voltages are those of the extracted section at tt on each setting,
taken from the pin currents that ac500, ac2k and ac8k print and the 5 V/I
source resistance of the testbench source (section 4). The eight trim
lines come from the trim register, which is not part of this section
(section 8.2).

======  =========  ==========================================  ==================================
Pin     Direction  Function                                    Level
======  =========  ==========================================  ==================================
in      input      signal input                                0.5 V common mode
lp      output     lowpass output                              follows IN at DC
bp      output     first integrator output, bandpass is BP−LP  follows IN at DC
if      bias in    current into the chip, sets f0              2.2 to 36 nA, pin at 0.31 to 0.57 V
iq      bias in    current into the chip, sets Q               3.1 to 38 nA, pin at 0.29 to 0.51 V
trim3   input      trim code bit 3, most significant           0 V or VDD, full swing
trim2   input      trim code bit 2                             0 V or VDD, full swing
trim1   input      trim code bit 1                             0 V or VDD, full swing
trim0   input      trim code bit 0, least significant          0 V or VDD, full swing
trimb3  input      complement of trim3                         0 V or VDD, full swing
trimb2  input      complement of trim2                         0 V or VDD, full swing
trimb1  input      complement of trim1                         0 V or VDD, full swing
trimb0  input      complement of trim0                         0 V or VDD, full swing
vdd     supply     positive supply                             1.08 to 1.32 V, 1.2 V nominal
vss     supply     ground                                      0 V
======  =========  ==========================================  ==================================

Both bias pins sink current into the cascoded NMOS mirrors of bias_ref, so
they must be driven from current sources referred to VDD.

The trim lines drive only MOS gates. trimK high steers 2^K/50 of each pin
current to the section; trimbK high steers the same current to a dump at
VDD. Exactly one line of each pair is high: both low leave the group's
current with no path, and both high split it between the section and the
dump. The reset code is 7 (trim2, trim1 and trim0 high, trim3 low), where
the section runs at the pin currents of section 4. The benches drive each
line from a DC source through 1.5 kOhm.

4. Settings
===========

The pin currents of the three settings were chosen at tt, 1.2 V and 27 C so
that f0 is within 2 % and Q within 5 % of nominal there, and are held fixed
at every corner. The source currents are those of the testbench sources,
each with a 5 V/I output resistance, so the pin receives 6 to 11 % less.
The table gives both, with f0 and Q of the extracted section at tt. The
500 Hz and 8 kHz figures come from run S and the 2 kHz figures from run A
(section 6.1).

=======  =========  =========  =========  =========  =============  ========  =====
Setting  IF source  IQ source  IF at pin  IQ at pin  IQ/IF at pins  f0        Q
=======  =========  =========  =========  =========  =============  ========  =====
500 Hz   2.37 nA    3.268 nA   2.223 nA   3.077 nA   1.384          499.7 Hz  2.020
2 kHz    9.62 nA    12.2 nA    8.814 nA   11.241 nA  1.275          1993 Hz   2.029
8 kHz    40.7 nA    41.76 nA   36.096 nA  37.501 nA  1.039          7963 Hz   2.031
=======  =========  =========  =========  =========  =============  ========  =====

IQ/IF at the pins is below the 1.5 that weak-inversion theory gives for
Q = 2. The mirror poles of each OTA lag the gm, and the lag raises Q, so
the pin currents were chosen with the lag in place. The lag grows with f0,
which is why IQ/IF falls from 1.384 at 500 Hz to 1.039 at 8 kHz.

5. Q set by a drawn unit ratio
==============================

Q depends on G3/G alone, and near Q = 2 it is steep in that ratio: one
percent in G3/G moves Q by about 3 %. The section therefore makes the ratio
a drawn one. Every device of OTAQ is three units against two in each
integrator OTA, and in tail_bank the IF diode and both integrator tails are
two units each while the IQ diode and the Q tail are three. At the design
ratio every unit of both OTAs runs at one current density, so each OTA
gives one gm per unit of tail current, and density effects of the mirrors
cancel between them. The extracted ratio of gm per tail current of OTAQ
over an integrator OTA is 1.005 to 1.008 over the three corners
(wide_ota_q_density, run C, extracted).

Both tail groups sit in one common-centroid row of unit columns in
tail_bank, with the F diode and both integrator tails exactly centred and
the Q diode and Q tail 1/18 of a column pitch either side of the centre.
The two pin mirrors of bias_ref share one centroid in the same way. The
copy error of IQ/IF is 1.000 to 1.012 in bias_ref and 1.001 to 1.007 in
tail_bank over the corners (bias_ref_ratio and tail_bank_ratio, run C,
extracted). The mismatch budget behind these choices is given in the
DIGSOS plan design review, section 2 (finding R1).

6. Electrical characteristics
=============================

6.1 Runs
--------

Every figure in this section comes from one of the runs below. Each row
gives the least, typical and greatest figure over the corners and samples
of its own run. The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss,
1.08 V, 0 C, high capacitance) and fast_hot (ff, 1.32 V, 70 C, low
capacitance). Typical is the tt figure, or for a row under mismatch the
mean of its samples at tt.

===  =====================================================  =========  ======================================
Run  Command                                                Netlists   Scope
===  =====================================================  =========  ======================================
S    ``signoff run signoff/digsos.toml``                    extracted  every section row, own corners, samples
C    ``signoff run signoff/core.toml``                      extracted  the five drawn cells alone
A    ``signoff sim signoff/digsos.toml ac2k --corner tt``   extracted  2 kHz setting at tt
X    ``make crossings VIEW=``                               extracted  four crossings, no mismatch
M    ``make margin VIEW=``                                  extracted  ac500, 100 samples, three corners
===  =====================================================  =========  ======================================

Run S and run C both ended in SIGNOFF PASS, in the CI run of a clean
clone.

6.2 Specification rows
----------------------

The binding rows of the specification are listed below, each from run S
on the extracted netlists. Sampled rows give the mean less and plus
3 sigma of 30 samples.

=============  ========================================  =========  =========  =========  ==============  =====  ===========
Row            Condition                                 Least      Typical    Greatest   Limit           Unit   Bench
=============  ========================================  =========  =========  =========  ==============  =====  ===========
f0_500         500 Hz setting, no trim                   474.8      499.7      501.2      350 to 650      Hz     ac500
f0_8k          8 kHz setting, no trim                    7436       7963       7984       5600 to 10400   Hz     ac8k
q_500          500 Hz setting                            1.984      2.020      2.021      1.5 to 2.7             ac500
q_8k           8 kHz setting                             1.918      2.031      2.135      1.5 to 2.7             ac8k
thd_lp         LP, 50 mVpp at 400 Hz, 2 kHz setting      −74.5      −74.2      −72.6      at most −40     dBc    thd2k
noise_lp       LP, 1 Hz to 80 kHz, 8 kHz setting         101.2      114.0      131.8      at most 150     uVrms  noise8k
offset_lp      LP to IN at DC, tt, 30 samples            −3.98      0.57       5.12       −15 to 15       mV     offset500
power          VDD and both pins, 8 kHz setting, tt      –          0.388      –          at most 1       uW     power8k
model_f0       model against extracted, both settings    +2.25      +2.50      +2.50      −5 to 5         %      model
dynamic_range  LP at 2 kHz, model (stretch)              57.8       58.9       59.0       at least 45     dB     model
function_tt    BP gain at 8 kHz, 8 kHz setting, tt       –          1.931      –          1.8 to 2.2             tone8k
function       BP gain at 8 kHz, 8 kHz setting           1.837      1.931      1.931      1.0 to 2.7             tone8k
q_mismatch     500 Hz setting, tt, 30 samples            1.740      2.044      2.349      1.5 to 2.7             ac500
stability      BP residual after 20 and 100 mV steps     0.00014    0.00027    0.00031    at most 1       mV     step8k
startup        supply ramp until LP follows IN           2.29       3.03       4.27       at most 20      ms     startup
=============  ========================================  =========  =========  =========  ==============  =====  ===========

Power and function_tt are specified at tt only, so they have one figure.
model_f0 gives the larger error of the two settings at each corner, with
its sign. In thd_lp the
least figure is the lowest distortion (fast_hot) and the greatest the
highest (slow_cold).

6.3 Project rows
----------------

The project holds four rows of its own on the Q loop, each from run S on
the extracted netlists with 30 samples at every corner, and three on the
model section. The two residual rows take every sample, and their typical
figure is the median of the tt samples.

======================  =============================================  ========  ========  =========  =============  ====  =======
Row                     Condition                                      Least     Typical   Greatest   Limit          Unit  Bench
======================  =============================================  ========  ========  =========  =============  ====  =======
q_margin_mismatch       1/Q, 500 Hz setting, mean less 3 sigma         0.418     0.490     0.578      at least 0.4         ac500
stability_mismatch      BP residual, 8 kHz setting, every sample       0.00009   0.00018   0.00049    at most 1      mV    step8k
stability_mismatch_500  BP residual, 500 Hz setting, every sample      0.00056   0.0029    0.0089     at most 1      mV    step500
q_mismatch_8k           Q, 8 kHz setting, mean and 3 sigma             1.817     2.036     2.246      1.5 to 2.7           ac8k
model_q_500             model Q, 500 Hz setting                        2.056     2.110     2.144      1.5 to 2.7           model
model_q_8k              model Q, 8 kHz setting                         1.993     2.121     2.247      1.5 to 2.7           model
model_q_error           model Q against extracted, larger of the two   +3.89     +4.49     +6.07      −10 to 10      %     model
======================  =============================================  ========  ========  =========  =============  ====  =======

The limit of q_margin_mismatch applies to the least figure, mean less
3 sigma of 1/Q, and its greatest figure is the largest mean plus 3 sigma.
On 100 samples (run M) mean less 3 sigma of 1/Q is 0.434, 0.437 and 0.440
at tt, slow_cold and fast_hot. The model rows are held because the locked
corners nearly cancel the f0 shift, so a model without the OTAs' lag would
pass model_f0 at the wrong Q.

6.4 Drawn cells
---------------

Each drawn cell carries rows of its own, on its extracted netlist with its
bias chain, from run C at the three corners.

==================  ====================================================  =======  =======  ========  ============  ====  =========
Row                 Condition                                             Least    Typical  Greatest  Limit         Unit  Bench
==================  ====================================================  =======  =======  ========  ============  ====  =========
node_cap_value      node capacitance, both rails at AC ground             9.06     10.05    11.05     8.8 to 11.6   pF    cap_char
wide_ota_gm         integrator OTA gm, 8 kHz setting                      481.4    563.0    611.3     387 to 719    nS    ota_char
wide_ota_offset     integrator OTA as a follower, 500 Hz setting          0.216    0.345    0.807     −1 to 1       mV    ota_char
wide_ota_q_offset   Q OTA as a follower, 500 Hz setting                   0.217    0.344    0.837     −1 to 1       mV    ota_char
wide_ota_q_density  gm per tail current, Q OTA over integrator, 8 kHz     1.0049   1.0074   1.0082    0.98 to 1.02        ota_char
bias_ref_ratio      IQ/IF copy of the pin mirrors, 500 Hz setting         1.0004   1.0016   1.0117    0.97 to 1.03        bias_char
tail_bank_ratio     IQ/IF copy of the tail mirrors, 500 Hz setting        1.0012   1.0030   1.0069    0.97 to 1.03        bias_char
==================  ====================================================  =======  =======  ========  ============  ====  =========

The project also measures two layout rules of the kit on every drawn cell
from the cells that run C extracted. No corner changes the geometry, so
each has one figure, the worst over the five cells.

==============  ====================================================  ==========================  ================
Row             Rule                                                  Worst, all cells            Limit
==============  ====================================================  ==========================  ================
rule_lub        N+ outside a well to a substrate tie (LU.b)           8.78 um                     at most 20 um
rule_lub_count  N+ areas beyond 20 um of a substrate tie              0                           0
rule_m1_wide    Metal1 beside a line wider than 0.3 um, run > 1 um    0.52 um                     at least 0.22 um
rule_mx_wide    Metal2 to Metal5 beside a line wider than 0.39 um     0.90 um                     at least 0.24 um
rule_m1_10um    Metal1, width and run above 10 um                     none within 2.4 um          at least 0.6 um
rule_mx_10um    Metal2 to Metal5, width and run above 10 um           none within 2.4 um          at least 0.6 um
rule_tm2_wide   TopMetal2 beside a line wider than 5 um, run > 50 um  no such line within 20 um   at least 5 um
==============  ====================================================  ==========================  ================

Run C also found no DRC violation in the kit's deck and an LVS match for
every cell, and its planted fault (one capacitor unit of node_cap without
its TopVia2 array) failed LVS as it must. In run S the planted fault with
the inputs of OTAQ swapped was caught by q_8k, and the planted tail-ratio
slip (the third Q tail unit's drain on a net of its own, in netlist and
drawing alike) was caught by model_q_500, where the model's Q fell to 1.04
to 1.05.

6.5 Power with the bias pins at VDD
-----------------------------------

The power row counts each bias pin at its own pin voltage, which is what
the section itself dissipates. A bias generator that supplies IF and IQ
from VDD draws more from the supply. From the power8k figures of run S at
tt on the 8 kHz setting (extracted), the section draws 0.3482 uW from VDD
and 0.0395 uW at the two pins, 0.388 uW in all.

The pin currents were recovered from the pin powers of the same run. Each
testbench source delivers its source current I less V/(5 V/I) into the pin
at voltage V, so a pin power P fixes V through P = V·I·(1 − V/5 V). The
20.42 nW at IF and 19.12 nW at IQ give pins at 0.566 V and 0.510 V carrying
36.10 nA and 37.50 nA, the same currents that ac8k prints at tt. Counted at
1.2 V the two pins take 73.60 nA × 1.2 V = 0.0883 uW, so the section with
its bias currents drawn from VDD takes 0.3482 + 0.0883 = 0.437 uW at tt on
the 8 kHz setting. Power on the other settings and at the other corners
has not been run.

7. Curves
=========

The curves are drawn by doc/plots.py from the data files of
``make datasheet``, which runs ac500, ac2k, ac8k, noise8k, step8k and the
model bench at tt with no mismatch.

.. figure:: datasheet_response.png
   :alt: Bandpass and lowpass response at the three settings

   Bandpass and lowpass magnitude at the three settings, extracted, tt.

.. figure:: datasheet_noise.png
   :alt: Lowpass output noise density at 8 kHz

   Lowpass output noise density at the 8 kHz setting, extracted, tt.

.. figure:: datasheet_step.png
   :alt: Step response at 8 kHz

   Bandpass and lowpass step response at the 8 kHz setting, extracted, tt.

.. figure:: datasheet_thd.png
   :alt: Lowpass THD against input amplitude

   Lowpass THD at 400 Hz against input amplitude at the 2 kHz setting,
   model fitted to the extracted blocks, tt.

The drawn core cells are shown below, from left to right wide_ota,
wide_ota_q, bias_ref, tail_bank and node_cap.

.. figure:: core_layout.png
   :alt: Drawn core cells of DIGSOS

   Drawn core cells, from the GDS that ``make layout`` writes. Drawn
   layout, no corner applies.

The size of each cell and the wiring capacitance that Magic extracts beyond
the devices are given below (run C).

==========  ================  ==========  ========
Cell        Size              Area        Wiring
==========  ================  ==========  ========
wide_ota    71.3 × 44.2 um    3151 um²    138 fF
wide_ota_q  105.7 × 44.2 um   4673 um²    218 fF
bias_ref    139.2 × 119.8 um  16683 um²   995 fF
tail_bank   161.8 × 46.1 um   7450 um²    428 fF
node_cap    142.0 × 82.0 um   11644 um²   132 fF
==========  ================  ==========  ========

The section holds two wide_ota and two node_cap cells and one of each
other cell.

8. f0 over corners and crossings
================================

f0 is set by IF alone, with no trim. The pin currents are held at every
corner, and in weak inversion the OTA gm is proportional to IF/U_T, so f0
falls as the temperature rises and moves inversely with the node
capacitance. Over the three corners of run S f0 stays within −5.0 % and
+0.3 % of its tt figure on the 500 Hz setting and within −6.6 % and +0.3 %
on the 8 kHz setting. The corners tie low supply to cold and slow process,
where the temperature and capacitance terms partly cancel.

The specification's ranges also allow the crossings of process, supply,
temperature and capacitor corner that the sign-off corners leave out. The
four crossings of the DIGSOS design notes, section 6, were run on the
extracted netlists (run X, no mismatch). The table gives f0 and Q there.

============  ===========  ===========  ===========  ============
Figure        ss_hot_low   ff_hot_low   ss_cold_low  ff_cold_high
============  ===========  ===========  ===========  ============
f0 at 500 Hz  399.7 Hz     391.1 Hz     598.4 Hz     588.2 Hz
Q at 500 Hz   1.954        1.950        2.076        2.092
f0 at 8 kHz   6396 Hz      6275 Hz      9409 Hz      9440 Hz
Q at 8 kHz    1.832        1.836        2.255        2.300
============  ===========  ===========  ===========  ============

f0 moves from −21.8 % to +19.7 % of nominal at 500 Hz and from −21.6 % to
+18.0 % at 8 kHz, inside the specification's 30 %. The process corner
moves it by only about 2 % between the two hot crossings. The low figures
are hot with the high capacitance corner and the high figures cold with the
low one, so the spread is that of U_T and of the capacitor, as in any
current-set gm-C filter.

A pin current proportional to absolute temperature would hold IF/U_T
constant and remove the U_T part of this spread, leaving that of the
capacitor (node_cap_value 9.06 to 11.05 pF, run C) and of the slope factor.
No run with such a source has been made.

9. Recommended operating conditions
===================================

9.1 Normal operation
--------------------

The conditions below are those that the named runs cover. Where a range has
not been run, only the point in use is given.

======================  ==========================================  =====================================================
Condition               Value                                       Run, extracted unless stated
======================  ==========================================  =====================================================
Supply                  1.08 to 1.32 V                              every row of run S at slow_cold and fast_hot
Temperature             0 to 70 C                                   every row of run S at slow_cold and fast_hot
Input common mode       0.5 V                                       every bench of run S; no other level has been run
Input amplitude         50 mVpp at 400 Hz, 2 kHz setting            thd2k, run S: −72.6 dBc at worst
Input amplitude         at most 116 mV peak for −40 dBc at 400 Hz   model bench, 2 kHz setting, ff_hot_low (section 10)
Input steps             +20 mV and −100 mV from 0.5 V               step8k and step500, run S: settle at every sample
IF source               2.37 to 40.7 nA                             the three settings of section 4, run S and run A
IQ/IF at the pins       1.039 to 1.384, one value a setting         ac500, ac2k, ac8k at tt, run S and run A
======================  ==========================================  =====================================================

Two limits of the operating range have not been run and are not given.
The input amplitude at which lowpass THD reaches −40 dBc is taken from the
model's THD curve (section 10), not from the transistor section. The input common-mode
range has not been swept. The range of IQ/IF over which Q tunes while a
large step still settles has not been swept either. The section has been
run only at the IQ/IF of each setting.

9.2 Large-signal limit of the Q loop
------------------------------------

While all three OTAs slew, BP − LP grows each half cycle by a factor of
r(r − 1)/((2 − r)(1 + r)) with r = G3/G, which reaches 1 at r = 1.618
(Q = 2.62). Above that ratio a large disturbance grows into a limit cycle.
This is a hand analysis, given in the DIGSOS plan design review, section 2
(finding R4). The 500 Hz setting carries the highest IQ/IF (1.384 at the pins), so it sets the
margin. There the step500 bench, which starts BP and LP 0.4 V apart,
settles in every one of 30 samples at every corner with at most 0.0089 mV
of residual (stability_mismatch_500, run S), and 1/Q stays at 0.434 or more
at mean less 3 sigma on 100 samples (run M). IQ/IF must be kept well below
1.618 at the 500 Hz setting. The IQ/IF at which the extracted
section stops settling has not been found, because no run sweeps IQ.

9.3 Supply ramp and open bias pins
----------------------------------

With both bias currents present and the supply ramped from 0 V to VDD in
100 us on the 500 Hz setting, LP and BP − LP come within 5 mV of their
final values in 2.29 to 4.27 ms over the three corners (startup, run S).
One operating point of that bench converged only through ngspice's
transient fallback. Slower ramps, and bias currents that arrive after the
supply, have not been run.

With a bias pin open the section behaves as below, on the 500 Hz setting
(``make pins``, benches/pins_open.sp, extracted, tt, slow_cold and
fast_hot, no mismatch). With IQ open, OTAQ carries no current, so the
section becomes two cascaded follower-integrators. LP still follows IN at
DC (gain 0.990 to 0.998, LP within 1.8 mV of 0.5 V) and f0 is unchanged,
but Q falls to 0.53 to 0.57 (the bandpass peak gain). With IF open, the
integrator OTAs carry no current and no signal passes: the lowpass gain at
1 Hz is below 0.0006 and LP rests at 0.10 to 0.47 V and BP at 0.3 to
247 mV, set by leakage.

9.4 Runs still needed
---------------------

The runs below would give the figures that sections 9.1 to 9.3 leave open.

* ac500, ac8k and step500 with IQ swept at fixed IF on each setting, for
  the range over which Q tunes and the IQ/IF at which a large step stops
  settling
* thd2k and offset500 with the input common mode swept, for the
  common-mode range
* thd2k with the input amplitude swept on the extracted section, beside
  the model's THD curve
* startup with ramp times beyond 100 us and bias currents that start
  after the supply
* power8k at slow_cold and fast_hot

10. Model
=========

The Verilog-A model (model/ota.va, compiled by OpenVAF) represents each OTA
as I_out = I_max·tanh((v+ − v− − V_os)/V_L) through one pole, less
g_o·(v_out − V_cm), with white and 1/f input noise. At every corner the
model bench fits these parameters to wide_ota and wide_ota_q on the
extracted bias_ref and tail_bank, measures node_cap, runs the model section
with the transistor section's source, loads and wire estimates, and runs
the extracted transistor section beside it. The table gives the comparison
at the three corners (run S) and at the two crossings that move f0 most
(``make modelcrossings``, extracted cells).

==============  ===========  ===========  =========  =============  ========
Corner          f0 error,    f0 error,    Q error,   Model Q,       DR,
                500 Hz       8 kHz        larger     500 Hz/8 kHz   2 kHz
==============  ===========  ===========  =========  =============  ========
tt              +2.50 %      +1.45 %      +4.49 %    2.11/2.12      58.9 dB
slow_cold       +2.25 %      +1.45 %      +3.89 %    2.06/1.99      59.0 dB
fast_hot        +2.42 %      +1.53 %      +6.07 %    2.14/2.25      57.8 dB
ss_cold_low     +2.65 %      +1.35 %      +4.92 %    2.18/2.37      60.6 dB
ff_hot_low      +2.04 %      +1.59 %      +5.16 %    2.05/1.91      55.7 dB
==============  ===========  ===========  =========  =============  ========

The model runs high by a nearly fixed amount everywhere, 1.4 to 2.7 % in
f0 and 3.9 to 6.1 % in Q. It leaves out the OTAs' own terminal capacitance
and any lag beyond one pole. The dynamic range is the rms input amplitude
at which lowpass THD at 400 Hz reaches −40 dBc, over the model's lowpass
output noise from 1 Hz to 80 kHz, both at the 2 kHz setting. The −40 dBc
point is 164 mV peak at tt and 116 mV at ff_hot_low. The model's lowpass
noise at the 8 kHz setting is 113.1 uVrms at tt against 114.0 uVrms for the
extracted section (noise8k, run S).

The fitted parameters at tt are listed below, each from the model bench of
run S. The model bench prints them at every corner.

==============  ============  ============  ============  ============  ============  ============
Parameter       wide_ota      wide_ota_q    wide_ota      wide_ota_q    wide_ota      wide_ota_q
                500 Hz        500 Hz        2 kHz         2 kHz         8 kHz         8 kHz
==============  ============  ============  ============  ============  ============  ============
I_max           2.202 nA      3.061 nA      8.758 nA      11.20 nA      35.79 nA      37.30 nA
V_L             62.6 mV       62.6 mV       62.7 mV       62.6 mV       63.4 mV       63.1 mV
gm lag at f0    4.12°         4.38°         7.38°         8.09°         14.48°        17.41°
pole            7.03 kHz      6.60 kHz      15.5 kHz      14.1 kHz      31.4 kHz      25.8 kHz
g_o             40.6 pS       56.6 pS       158 pS        202 pS        657 pS        683 pS
V_os            −0.54 mV      −0.54 mV      −0.52 mV      −0.52 mV      −0.49 mV      −0.50 mV
white noise     1776 nV/√Hz   1509 nV/√Hz   858 nV/√Hz    763 nV/√Hz    401 nV/√Hz    399 nV/√Hz
1/f corner      12.4 Hz       11.5 Hz       46.0 Hz       39.6 Hz       172 Hz        122 Hz
==============  ============  ============  ============  ============  ============  ============

The node capacitor is 10.05 pF at tt. gm is I_max/V_L, and these agree with
ota_char within 0.3 %.

11. Port note
=============

DIGSOS is a port of the second-order section of "A subthreshold CMOS
analog cell library for artificial neural networks", section III
("Circuits with Complex Poles"), to SG13G2. The topology is that of the
reference. The changes made in the port are
listed below with the bench that covers each.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Change
     - In DIGSOS
     - Bench, run
   * - Supply
     - 1.2 V nominal, 1.08 to 1.32 V over the corners, the range of the
       sg13_lv devices.
     - Every row of run S at slow_cold and fast_hot, and the four
       crossings of run X.
   * - Devices
     - sg13_lv MOS in weak inversion and cap_cmim capacitors. Widths are
       held at 10 um or less for the models, and long devices are built
       as series stacks.
     - ota_char and bias_char, rows of run C.
   * - Split capacitor
     - Each node capacitor is 10 pF, split into four 1.25 pF units to VDD
       and four to VSS with the signal on the top plate, drawn as its own
       cell (node_cap) in a common-centroid array.
     - cap_char (node_cap_value 9.06 to 11.05 pF, run C), noise8k (run S).
   * - Cascoded pin mirrors
     - bias_ref holds two cascoded 1:1 NMOS mirrors. With single long
       devices the pin mirrors copied 2.4 times too much at fast_hot,
       because a diode at 1.2 nA sat at 7 to 20 mV and the input cascode fell
       into triode (DIGSOS design notes, section 3.1).
     - bias_char (bias_ref_ratio 1.0004 to 1.0117, run C).
   * - Stacked mirror devices
     - Every mirror device is a series stack of 10 um long devices (ten
       0.35/10 um a unit in the OTA NMOS mirrors, twenty-four a side at
       the bottom of bias_ref), so that the diode VGS stays at 2.5 U_T or
       more at fast_hot and the mismatch meets the Q margin (DIGSOS design
       notes, sections 3.1, 3.5 and 4.5).
     - ota_char (wide_ota_offset at most 0.81 mV, run C), q_margin_mismatch
       (run S) and the 100-sample margin (run M).
   * - Three-unit Q OTA
     - OTAQ has three units of every device against two in each integrator
       OTA, and the tail bank holds both tail groups in one matched row, so
       G3/G is a drawn unit ratio (section 5).
     - ota_char (wide_ota_q_density 1.0049 to 1.0082) and bias_char
       (tail_bank_ratio 1.0012 to 1.0069), run C, and q_mismatch (run S).
   * - Pin currents chosen with the lag in place
     - The mirror poles lag each OTA's gm at f0, which raises Q. IQ and IF
       are chosen per setting at tt with the lag in place, so IQ/IF at the
       pins is 1.384, 1.275 and 1.039 instead of 1.5 (section 4).
     - ac500 and ac8k (run S) and ac2k (run A) at tt, and q_8k and
       q_mismatch_8k over the corners (run S).

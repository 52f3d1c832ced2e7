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
sets Q, which is held near 2. A 4-bit code scales both pin currents
inside the section by k(c) = (43 + c)/50, so that f0 can be trimmed at
test (section 8.2). The section draws 0.407 uW at tt on the 8 kHz setting
at the reset code (power8k, run S of section 6.1, extracted), and its
filter path is not clocked. The code is held by trim_ctrl, a 4-bit
register on the kit's standard cells whose flip-flops are clocked only
while a code is loaded (section 8.3).

It is built on IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors
at a 1.2 V supply. The three OTAs, their bias mirrors and the node
capacitors are drawn from the kit's PCells, and the section is drawn whole
as two macros, the signal core (sos_core) and its bias, joined by explicit
paths. Every figure in this datasheet says whether it comes from the
extracted netlists of the drawn cells, from the schematic or from the
model, and names the run that printed it. The figures of runs S and C come
from the drawn section with its wiring extracted. The records outside CI
(section 6.1) were run again on the same drawn section with its wiring
extracted, by the targets that ``make records`` runs.

2. Block diagram
================

Two follower-integrators in cascade give the lowpass response. A third
wide-range OTA (OTAQ) feeds the difference of the two integrator outputs
back into the first node, which sets Q. The bandpass output is read
differentially as BP − LP.

::

     clk ──►┌───────────┐
   rst_n ──►│ trim_ctrl │
    load ──►│ ICG, 8 FF │
    code ──►└─────┬─────┘
                  │ trim3..0, trimb3..0
                  ▼
   IF ──►┌──────────┐ f_sink ┌───────────┐ tail1, tail2 ──► OTA1, OTA2
   IQ ──►│ bias_ref │───────►│ tail_bank │ tailq ─────────► OTAQ
         └──────────┘ q_sink └───────────┘
            k(c) = (43 + c)/50 on both sinks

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
lines come from the trim register trim_ctrl (section 8.3).

======  =========  ==========================================  ==========================================
Pin     Direction  Function                                    Level
======  =========  ==========================================  ==========================================
in      input      signal input                                0.5 V common mode
lp      output     lowpass output                              follows IN at DC, extra load at most 1 pF
bp      output     first integrator output, bandpass is BP−LP  follows IN at DC, extra load at most 2 pF
if      bias in    current into the chip, sets f0              2.2 to 37 nA, pin at 0.33 to 0.59 V
iq      bias in    current into the chip, sets Q               3.1 to 38 nA, pin at 0.32 to 0.54 V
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
======  =========  ==========================================  ==========================================

LP and BP are the two integrator nodes, so a load on either adds to a node
capacitance. Capacitance on LP lowers the section's damping and raises Q,
capacitance on BP raises the damping and lowers Q, and f0 falls with
either. The extra load given for each output in the pins table is the
load beyond the specification's 1 pF that holds Q within 1.5 to 2.5 at
every corner on both settings, with 1 pF on the other output (run OL,
section 6.1). On LP 2 pF takes Q past 2.5, and on BP 2 pF is the largest
load that was run. The table below gives Q at the corner of each setting
that comes nearest those bounds.

======  =======  =========  =========  =========  =========
Output  Setting  Corner     Q, 0 pF    Q, 1 pF    Q, 2 pF
======  =======  =========  =========  =========  =========
LP      500 Hz   fast_hot   2.011      2.283      2.598
LP      8 kHz    fast_hot   2.121      2.251      2.378
BP      500 Hz   fast_hot   2.011      1.758      1.572
BP      8 kHz    slow_cold  1.922      1.728      1.575
======  =======  =========  =========  =========  =========

At tt 2 pF of extra load lowers f0 by 8.2 % on the 500 Hz setting and
8.4 % on the 8 kHz setting when it is on LP, and by 7.4 % and 6.2 % when
it is on BP.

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

The pin currents of the three settings were chosen at tt, 1.2 V and 27 C
at the reset code of the trim, so that f0 is within 2 % and Q within 5 %
of nominal there, and are held fixed at every corner. The source currents
are those of the testbench sources, each with a 5 V/I output resistance,
so the pin receives 6 to 12 % less. The table gives both, with f0 and Q of
the extracted section at tt. The 500 Hz and 8 kHz figures come from run S
and the 2 kHz figures from run A (section 6.1).

=======  =========  =========  =========  =========  =============  ========  =====
Setting  IF source  IQ source  IF at pin  IQ at pin  IQ/IF at pins  f0        Q
=======  =========  =========  =========  =========  =============  ========  =====
500 Hz   2.402 nA   3.312 nA   2.244 nA   3.102 nA   1.382          499.3 Hz  2.019
2 kHz    9.787 nA   12.41 nA   8.929 nA   11.373 nA  1.274          1996 Hz   2.029
8 kHz    41.43 nA   42.51 nA   36.574 nA  37.959 nA  1.038          7978 Hz   2.032
=======  =========  =========  =========  =========  =============  ========  =====

IQ/IF at the pins is below the 1.5 that weak-inversion theory gives for
Q = 2. The mirror poles of each OTA lag the gm, and the lag raises Q, so
the pin currents were chosen with the lag in place. The lag grows with f0,
which is why IQ/IF falls from 1.382 at 500 Hz to 1.038 at 8 kHz.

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
copy error of IQ/IF is 1.001 to 1.011 in bias_ref and 1.001 to 1.007 in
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

===  ===================================  ================  ===========================================================
Run  Command                              Netlists          Scope
===  ===================================  ================  ===========================================================
S    ``signoff run signoff/digsos.toml``  extracted         every section row, own corners, samples
C    ``signoff run signoff/core.toml``    extracted         the six drawn cells and five macros alone
A    ``make datasheet``                   extracted         ac500, ac2k, ac8k, noise8k, step8k, psrr, model at tt
R    ``make psrrcorners VIEW=``           extracted         psrr at tt, slow_cold and fast_hot
X    ``make crossings VIEW=``             extracted         four crossings, no mismatch
M    ``make margin VIEW=``                extracted         ac500, 100 samples, three corners
T    ``make trimcrossings VIEW=``         extracted         trim bench at the four crossings, and at tt with 30 samples
Q    ``make qtrack``                      extracted         Q against f0 at nine IF values, three corners
H    ``make thdsweep``                    extracted, model  LP THD against amplitude, 2 kHz setting, three corners
P    ``make powercodes VIEW=``            extracted         power at codes 0, 7 and 15, three settings, three corners
CM   ``make commonmode VIEW=``            extracted         input common mode 0.1 to 0.8 V, slow_cold and fast_hot
L    ``make qlimit VIEW=``                extracted         step500 with IQ raised, three corners
L8   ``make qlimit8k VIEW=``              extracted         step8k with IQ raised, three corners
E    ``make codeends VIEW=``              extracted         ac500, ac8k at codes 0 and 15, step8k at 15, 30 samples
U    ``make startups VIEW=``              extracted         start-up, late bias and 10 ms ramp, three corners
OL   ``make outputload VIEW=``            extracted         ac500, ac8k with 0 to 2 pF added on LP or BP, three corners
===  ===================================  ================  ===========================================================

Run S and run C both ended in SIGNOFF PASS, in the CI run of a clean
clone. Runs R to OL are the records outside CI, and ``make records`` runs
them one after another on the extracted section. Their last runs add up to
210.6 core-minutes (sweeps/citime.py on their run folders). Run S does not
run psrr, because no row reads it, so run R runs it at the three corners.
Run E takes fast_hot and ff_cold_high (ff, 1.32 V, 0 C, low capacitance).
Every run takes the section at the pin currents of section 4 with the
trimmed bias_ref. The step benches of runs A, E, L and L8 hold ngspice's
time step to at most 1/16 of a period of f0 on the 8 kHz setting and 1/24
on the 500 Hz setting.

6.2 Specification rows
----------------------

The binding rows of the specification are listed below, each from run S
on the extracted netlists. Sampled rows give the mean less and plus
3 sigma of 30 samples.

=============  ======================================  =======  =======  ========  =============  =====  =========
Row            Condition                               Least    Typical  Greatest  Limit          Unit   Bench
=============  ======================================  =======  =======  ========  =============  =====  =========
f0_500         500 Hz setting, reset code              479.4    499.3    502.9     350 to 650     Hz     ac500
f0_8k          8 kHz setting, reset code               7328     7978     8034      5600 to 10400  Hz     ac8k
q_500          500 Hz setting                          1.980    2.019    2.019     1.5 to 2.7            ac500
q_8k           8 kHz setting                           1.922    2.032    2.121     1.5 to 2.7            ac8k
thd_lp         LP, 50 mVpp at 400 Hz, 2 kHz setting    −74.0    −74.0    −72.7     at most −40    dBc    thd2k
noise_lp       LP, 1 Hz to 80 kHz, 8 kHz setting       101.2    114.0    131.5     at most 150    uVrms  noise8k
offset_lp      LP to IN at DC, tt, 30 samples          −3.97    0.81     5.59      −15 to 15      mV     offset500
power          VDD and both pins, 8 kHz setting, tt    –        0.407    –         at most 1      uW     power8k
model_f0       model against extracted, both settings  −1.24    −1.07    −0.89     −5 to 5        %      model
dynamic_range  LP at 2 kHz, model (stretch)            57.8     59.0     59.2      at least 45    dB     model
function_tt    BP gain at 8 kHz, 8 kHz setting, tt     –        1.930    –         1.8 to 2.2            tone8k
function       BP gain at 8 kHz, 8 kHz setting         1.840    1.930    1.930     1.0 to 2.7            tone8k
q_mismatch     500 Hz setting, tt, 30 samples          1.762    2.025    2.287     1.5 to 2.7            ac500
stability      BP residual after 20 and 100 mV steps   0.0178   0.0297   0.0521    at most 1      mV     step8k
startup        supply ramp until LP follows IN         2.00     2.84     4.07      at most 20     ms     startup
=============  ======================================  =======  =======  ========  =============  =====  =========

Power and function_tt are specified at tt only, so they have one figure.
model_f0 gives the larger error of the two settings at each corner, with
its sign. In thd_lp the
least figure is the lowest distortion (tt) and the greatest the highest
(slow_cold). The section runs at the reset code 7 in every row.

6.3 Project rows
----------------

The project holds four rows of its own on the Q loop, each from run S on
the extracted netlists with 30 samples at every corner, four on the model
section and six on the trim. The two residual rows take every sample, and
their typical figure is the median of the tt samples. The trim rows come
from the trim bench with no mismatch: the f0 errors at 27 C and 1.2 V
after the search, Q at the corner's own conditions.

======================  =============================================  =======  =======  ========  ============  ====  =======
Row                     Condition                                      Least    Typical  Greatest  Limit         Unit  Bench
======================  =============================================  =======  =======  ========  ============  ====  =======
q_margin_mismatch       1/Q, 500 Hz setting, mean less 3 sigma         0.432    0.495    0.575     at least 0.4        ac500
stability_mismatch      BP residual, 8 kHz setting, every sample       0.0113   0.0309   0.0719    at most 1     mV    step8k
stability_mismatch_500  BP residual, 500 Hz setting, every sample      0.0071   0.0189   0.0684    at most 1     mV    step500
q_mismatch_8k           Q, 8 kHz setting, mean and 3 sigma             1.827    2.038    2.226     1.5 to 2.7          ac8k
model_q_500             model Q, 500 Hz setting                        1.985    2.027    2.040     1.5 to 2.7          model
model_q_8k              model Q, 8 kHz setting                         1.930    2.038    2.128     1.5 to 2.7          model
model_q_error           model Q against extracted, larger of the two   +0.38    +0.38    +1.42     −5 to 5       %     model
model_f0_fit            model f0 against extracted, larger of the two  −1.24    −1.07    −0.89     −2 to 2       %     model
trim_f0_500             f0 after trim, 500 Hz setting, 27 C, 1.2 V     −0.71    −0.14    −0.14     −2 to 2       %     trim
trim_f0_8k              f0 after trim, 8 kHz setting, 27 C, 1.2 V      −1.12    −0.28    −0.20     −2 to 2       %     trim
trim_q_500_c0           Q at code 0, 500 Hz setting                    1.967    1.992    1.992     1.5 to 2.5          trim
trim_q_500_c15          Q at code 15, 500 Hz setting                   2.009    2.053    2.061     1.5 to 2.5          trim
trim_q_8k_c0            Q at code 0, 8 kHz setting                     1.814    1.906    1.978     1.5 to 2.5          trim
trim_q_8k_c15           Q at code 15, 8 kHz setting                    2.047    2.180    2.290     1.5 to 2.5          trim
======================  =============================================  =======  =======  ========  ============  ====  =======

The limit of q_margin_mismatch applies to the least figure, mean less
3 sigma of 1/Q, and its greatest figure is the largest mean plus 3 sigma.
On 100 samples (run M) mean less 3 sigma of 1/Q is 0.435, 0.439 and
0.446 at tt, slow_cold and fast_hot. The model rows are held because the locked
corners nearly cancel the f0 shift, so a model without the OTAs' lag would
pass model_f0 at the wrong Q.

6.4 Drawn cells
---------------

Each drawn cell and macro carries rows of its own, on its extracted
netlist with its bias chain, from run C at the three corners.

==================  =================================================  ======  =======  ========  ============  ====  =========
Row                 Condition                                          Least   Typical  Greatest  Limit         Unit  Bench
==================  =================================================  ======  =======  ========  ============  ====  =========
node_cap_value      node capacitance, both rails at AC ground          9.06    10.05    11.05     8.8 to 11.6   pF    cap_char
wide_ota_gm         integrator OTA gm, 8 kHz setting                   475.0   564.9    616.1     387 to 719    nS    ota_char
wide_ota_offset     integrator OTA as a follower, 500 Hz setting       0.217   0.343    0.802     −1 to 1       mV    ota_char
wide_ota_q_offset   Q OTA as a follower, 500 Hz setting                0.217   0.342    0.832     −1 to 1       mV    ota_char
wide_ota_q_density  gm per tail current, Q OTA over integrator, 8 kHz  1.0048  1.0074   1.0082    0.98 to 1.02        ota_char
bias_ref_ratio      IQ/IF copy of the pin mirrors, 500 Hz setting      1.0012  1.0027   1.0112    0.97 to 1.03        bias_char
trim_monotonic      smallest trim step, 500 Hz setting                 0.9353  0.9614   0.9614    above 0       1/50  trim_char
trim_monotonic_8k   smallest trim step, 8 kHz setting                  0.9102  0.9404   0.9404    above 0       1/50  trim_char
trim_off_state      off switches at codes 0 and 15, fast_hot           –       –        0.0934    below 0.25    step  trim_char
tail_bank_ratio     IQ/IF copy of the tail mirrors, 500 Hz setting     1.0011  1.0031   1.0068    0.97 to 1.03        bias_char
sos_core_cap_bp     sos_core node at BP, OTAs biased, 100 kHz          9.44    10.42    11.41     8.8 to 11.6   pF    sos_cap
sos_core_cap_lp     sos_core node at LP, OTAs biased, 100 kHz          9.32    10.30    11.29     8.8 to 11.6   pF    sos_cap
bias_ratio          IQ/IF from the pins to the tails, 500 Hz setting   1.0023  1.0058   1.0181    0.97 to 1.03        bias_tails
bias_ratio_8k       IQ/IF from the pins to the tails, 8 kHz setting    1.0022  1.0033   1.0088    0.97 to 1.03        bias_tails
==================  =================================================  ======  =======  ========  ============  ====  =========

trim_char runs bias_ref alone at every code; section 8.2 gives k at the
ends of the code and at the reset code. trim_off_state is judged at
fast_hot only, where the off switches leak most.

The project also measures two layout rules of the kit on every drawn cell
from the cells that run C extracted. No corner changes the geometry, so
each has one figure, the worst over the six cells and five macros.

==============  ====================================================  ==========================  ================
Row             Rule                                                  Worst, all cells            Limit
==============  ====================================================  ==========================  ================
rule_lub        N+ outside a well to a substrate tie (LU.b)           8.78 um                     at most 20 um
rule_lub_count  N+ areas beyond 20 um of a substrate tie              0                           0
rule_m1_wide    Metal1 beside a line wider than 0.3 um, run > 1 um    0.50 um                     at least 0.22 um
rule_mx_wide    Metal2 to Metal5 beside a line wider than 0.39 um     0.90 um                     at least 0.24 um
rule_m1_10um    Metal1, width and run above 10 um                     none within 2.4 um          at least 0.6 um
rule_mx_10um    Metal2 to Metal5, width and run above 10 um           2.0 um (band4)              at least 0.6 um
rule_tm2_wide   TopMetal2 beside a line wider than 5 um, run > 50 um  no such line within 20 um   at least 5 um
==============  ====================================================  ==========================  ================

Run C also found no DRC violation in the kit's deck and an LVS match for
every cell and macro, and its two planted faults (one capacitor unit of
node_cap without its TopVia2 array, and sos_core without the drop that
joins BP to the second integrator's input) failed LVS as they must. In run S the planted fault with
the inputs of OTAQ swapped was caught by q_8k, and the planted tail-ratio
slip (the third Q tail unit's drain on a net of its own, in netlist and
drawing alike) was caught by model_q_500, where the model's Q fell to 1.03
to 1.05, and the swapped inputs took q_8k to 0.60 to 0.65.

6.5 Power
---------

The power row counts each bias pin at its own pin voltage, which is what
the section itself dissipates. A bias generator that supplies IF and IQ
from VDD draws more from the supply. From the power8k figures of run S at
tt on the 8 kHz setting at the reset code (extracted), the section draws
0.3652 uW from VDD and 0.0418 uW at the two pins, 0.407 uW in all. The
dumped trim segments draw 9/50 of each pin current from VDD at the reset
code, which is part of the VDD figure. ac8k prints 36.57 nA and 37.96 nA
at the pins at tt; counted at 1.2 V they take 0.0894 uW, so the section
with its bias currents drawn from VDD takes 0.455 uW at tt on the 8 kHz
setting.

Run P gives power on every setting at every corner at codes 0, 7 and 15,
in uW. The first table counts the pins at their own voltage.

=========  ======================  ======================  ======================
Corner     500 Hz, c0/c7/c15       2 kHz, c0/c7/c15        8 kHz, c0/c7/c15
=========  ======================  ======================  ======================
tt         0.0246/0.0271/0.0299    0.0962/0.1058/0.1168    0.3706/0.4070/0.4488
slow_cold  0.0223/0.0248/0.0273    0.0885/0.0970/0.1068    0.3410/0.3733/0.4106
fast_hot   0.0284/0.0312/0.0344    0.1022/0.1126/0.1245    0.3881/0.4270/0.4717
=========  ======================  ======================  ======================

The second counts the pin currents as drawn from VDD.

=========  ======================  ======================  ======================
Corner     500 Hz, c0/c7/c15       2 kHz, c0/c7/c15        8 kHz, c0/c7/c15
=========  ======================  ======================  ======================
tt         0.0293/0.0318/0.0346    0.1119/0.1215/0.1325    0.4183/0.4547/0.4965
slow_cold  0.0256/0.0281/0.0307    0.0992/0.1078/0.1176    0.3715/0.4038/0.4411
fast_hot   0.0347/0.0375/0.0407    0.1238/0.1342/0.1460    0.4555/0.4944/0.5391
=========  ======================  ======================  ======================

The greatest figure is 0.539 uW, on the 8 kHz setting at fast_hot at
code 15 with the pins drawn from VDD, against the 1 uW of the power row.

The trim register adds its cells' leakage, which the power8k bench does not
see. The flow bench of run S gives 7.9 nW at the typical Liberty corner
(1.2 V, 25 C), 27.8 nW at the fast one (1.32 V, −40 C) and 36.9 nW at the
slow one (1.08 V, 125 C). Adding the largest, the section and its register
draw 0.444 uW at tt on the 8 kHz setting at the reset code, and 0.576 uW at
worst with the pins drawn from VDD, against the 1 uW of the power row. With
load low the clock gate passes no edge to the flip-flops. A clock left
running after trim still switches the clock gate's own input and latch,
whose power was not computed; with the clock stopped the register draws
its leakage alone.

7. Curves
=========

The curves are drawn by doc/plots.py from the data files of
``make datasheet`` (run A), which runs ac500, ac2k, ac8k, noise8k, step8k,
psrr and the model bench at tt with no mismatch, and from the records of
runs Q, H and T, which their targets write to doc/qtrack.toml,
doc/thd_amplitude.toml and doc/trim_record.toml. Run A also runs band4's
response at the three settings for section 12.3.

.. figure:: datasheet_response.png
   :alt: Bandpass and lowpass response at the three settings

   Bandpass and lowpass magnitude at the three settings, extracted, tt
   (run A).

.. figure:: datasheet_noise.png
   :alt: Lowpass output noise density at 8 kHz

   Lowpass output noise density at the 8 kHz setting, extracted, tt
   (run A).

.. figure:: datasheet_step.png
   :alt: Step response at 8 kHz

   Bandpass and lowpass step response at the 8 kHz setting, extracted, tt
   (run A).

.. figure:: datasheet_thd.png
   :alt: Lowpass THD against input amplitude, model

   Lowpass THD at 400 Hz against input amplitude at the 2 kHz setting,
   model fitted to the extracted blocks, tt (run A).

.. figure:: datasheet_thd_amplitude.png
   :alt: Lowpass THD against input amplitude, transistors and model

   Lowpass THD at 400 Hz against input amplitude at the 2 kHz setting,
   extracted transistors beside the model, tt (run H). THD reaches
   −40 dBc at 161.3 mV peak on the transistors and 161.6 mV on the model.

.. figure:: datasheet_psrr.png
   :alt: Supply rejection

   Gain from VDD to LP and to BP − LP on the 500 Hz and 8 kHz settings,
   extracted, tt (run A).

.. figure:: datasheet_qtrack.png
   :alt: Q against f0 at each setting's IQ/IF

   Q against f0 with IQ/IF held at each setting's ratio, extracted, tt
   (solid), slow_cold (dashed) and fast_hot (dotted) (run Q). The
   dash-dot line is the large-signal limit of the Q loop, Q = 2.62
   (section 9.2).

The drawn section is shown below, with sos_core at the top and the bias
macro under it, and then the five leaf cells, from left to right
wide_ota, wide_ota_q, bias_ref, tail_bank and node_cap.

.. figure:: digsos_layout.png
   :alt: Drawn DIGSOS section

   digsos, sos_core on the bias macro, from the GDS that ``make layout``
   writes. Drawn layout, no corner applies.

.. figure:: core_layout.png
   :alt: Drawn leaf cells of DIGSOS

   Drawn leaf cells, from the GDS that ``make layout`` writes. Drawn
   layout, no corner applies.

The size of each cell and macro and the wiring capacitance that Magic
extracts beyond the devices are given below, from the extracted netlists
of run C. A macro's wiring holds that of the leaves inside it.

==========  ================  ==========  ========
Cell        Size              Area        Wiring
==========  ================  ==========  ========
wide_ota    71.3 × 44.2 um    3151 um²    138 fF
wide_ota_q  105.7 × 44.2 um   4673 um²    218 fF
bias_ref    231.6 × 330.3 um  76488 um²   3763 fF
tail_bank   161.8 × 46.1 um   7450 um²    428 fF
node_cap    142.0 × 82.0 um   11644 um²   132 fF
sos_core    302.0 × 130.2 um  39314 um²   820 fF
bias        231.6 × 378.4 um  87625 um²   4390 fF
digsos      302.0 × 520.6 um  157224 um²  5248 fF
==========  ================  ==========  ========

The section holds two wide_ota and two node_cap cells and one of each
other leaf, in one sos_core and one bias macro. The paths between the
blocks add 28 fF to BP, 19 fF to LP and about 10 fF to each tail.

8. f0 over corners and crossings
================================

8.1 Without trim
----------------

At the reset code f0 is set by IF alone. The pin currents are held at every
corner, and in weak inversion the OTA gm is proportional to IF/U_T, so f0
falls as the temperature rises and moves inversely with the node
capacitance. Over the three corners of run S f0 stays within −4.0 % and
+0.7 % of its tt figure on the 500 Hz setting and within −8.1 % and +0.7 %
on the 8 kHz setting. The corners tie low supply to cold and slow process,
where the temperature and capacitance terms partly cancel.

The specification's ranges also allow the crossings of process, supply,
temperature and capacitor corner that the sign-off corners leave out. The
four crossings of the DIGSOS design notes, section 6, were run on the
extracted netlists at the reset code (run X, no mismatch). The table gives
f0 and Q there.

============  ===========  ===========  ===========  ============
Figure        ss_hot_low   ff_hot_low   ss_cold_low  ff_cold_high
============  ===========  ===========  ===========  ============
f0 at 500 Hz  401.5 Hz     389.8 Hz     600.2 Hz     583.1 Hz
Q at 500 Hz   1.951        1.938        2.071        2.092
f0 at 8 kHz   6433 Hz      6180 Hz      9464 Hz      9359 Hz
Q at 8 kHz    1.836        1.827        2.261        2.288
============  ===========  ===========  ===========  ============

f0 moves from −22.0 % to +20.0 % of nominal at 500 Hz and from −22.8 % to
+18.3 % at 8 kHz, inside the specification's 30 %, with no trim. The
process corner moves it by only 3.0 % and 4.1 % between the two hot
crossings.
The low figures are hot with the high capacitance corner and the high
figures cold with the low one, so the spread is that of U_T and of the
capacitor, as in any current-set gm-C filter. Section 8.2 gives the trim,
which takes out the process and capacitor part at 27 C.

A pin current proportional to absolute temperature would hold IF/U_T
constant and remove the U_T part of this spread, leaving that of the
capacitor (node_cap_value 9.06 to 11.05 pF, run C) and of the slope factor.
No run with such a source has been made.

8.2 Trim
--------

The trim scales both bias pin currents inside bias_ref by

.. math::

   k(c) = \frac{43 + c}{50}, \qquad c = 0 \ldots 15,

one code for both, so IQ/IF and Q stay put while f0 moves with k. The
reset code 7 gives k = 1. The code is applied on the eight trim lines of
section 3 and held by trim_ctrl (section 8.3).

**Law.** bias_ref copies each pin current into a fixed 43/50 output and a
16/50 copy, and the copy is split into sixteen equal segments in groups of
8, 4, 2 and 1, each group steered to the section or to a dump at VDD.
Over the sixteen codes IQ/IF changes by at most 0.014 % (trim_char, run C).
The table gives k on the 500 Hz setting from run C, extracted.

===========  ======  =========  ========
Figure       tt      slow_cold  fast_hot
===========  ======  =========  ========
k at c = 0   0.8440  0.8537     0.8415
k at c = 7   0.9798  0.9923     0.9740
k at c = 15  1.1371  1.1510     1.1285
===========  ======  =========  ========

**Step.** The smallest step is 0.935 of the nominal 1/50 on the 500 Hz
setting and 0.910 on the 8 kHz setting, the largest 1.006 and 1.011, over
the three corners (trim_monotonic and trim_monotonic_8k, run C), so every
code raises f0. In f0 a step at the searched code is 1.79 to 2.20 % on the
500 Hz setting and 1.70 to 2.04 % on the 8 kHz setting at the crossings,
and at most 2.44 % over the 30 samples at tt (run T).
The off switches pass at most 0.093 of a step at fast_hot
(trim_off_state, run C, limit 0.25).

**Range against the spread.** At tt code 0 and code 15 move f0 on the
500 Hz setting by −14.1 % and +16.1 % from code 7, and on the 8 kHz
setting by −13.2 % and +15.0 % (run T). At 27 C and 1.2 V the untrimmed f0
at code 7 lies between −11.4 % (ff_hot_low process and capacitor) and
+9.9 % (ss_cold_low) of 500 Hz, and mismatch adds a sigma of 0.91 % at tt
(run T, 30 samples). The searched codes at the crossings are 3 to 13,
two codes inside each end.

**Procedure.** Trim at test at 27 C and 1.2 V on the 500 Hz setting: run
the section at code 7 and 8 to find the direction, halve the codes until
two neighbours bracket 500 Hz, run the 8 kHz setting at both, keep the
code whose larger error over the two settings is smaller, and hold that
code on every setting. The trim bench does this in at most eight AC runs. The
table gives the results after trim (run S at the corners, run T at the
crossings, extracted, no mismatch). Errors are at 27 C and 1.2 V; the
drift is from there to the corner's own temperature and supply.

============  ====  =============  ============  =============  ============  ===
Corner        Code  Error, 500 Hz  Error, 8 kHz  Drift, 500 Hz  Drift, 8 kHz  Run
============  ====  =============  ============  =============  ============  ===
tt            7     −0.14 %        −0.28 %       0              0             S
slow_cold     11    −0.49 %        −1.12 %       +9.14 %        +9.16 %       S
fast_hot      4     −0.71 %        −0.20 %       −9.32 %        −13.41 %      S
ss_hot_low    11    −0.49 %        −1.12 %       −12.81 %       −12.53 %      T
ff_hot_low    13    −0.62 %        −0.15 %       −12.02 %       −13.81 %      T
ss_cold_low   3     +1.17 %        +0.29 %       +9.17 %        +9.16 %       T
ff_cold_high  4     −0.71 %        −0.20 %       +10.32 %       +10.66 %      T
============  ====  =============  ============  =============  ============  ===

Rows trim_f0_500 and trim_f0_8k hold both errors within ±2 %, and the
four trim Q rows hold Q within 1.5 to 2.5 at codes 0 and 15 on both
settings, at every corner of run S. At the crossings the narrowest figure
is Q = 2.490 at code 15 on the 8 kHz setting at ff_cold_high.

Under mismatch the code ends were run at the two fast corners, where Q is
highest (run E, 30 samples). The table gives Q at mean ± 3 sigma.

=============  ==============  ==============  ==============  ==============
Corner         500 Hz, c = 0   500 Hz, c = 15  8 kHz, c = 0    8 kHz, c = 15
=============  ==============  ==============  ==============  ==============
fast_hot       1.741 to 2.195  1.834 to 2.293  1.891 to 2.076  2.186 to 2.405
ff_cold_high   1.744 to 2.376  1.829 to 2.449  1.998 to 2.254  2.343 to 2.653
=============  ==============  ==============  ==============  ==============

At code 15 on the 8 kHz setting at ff_cold_high, Q reaches 2.653 at
mean + 3 sigma, inside the 2.7 of the specification. step8k at that code
and corner settles in every one of the same 30 samples, with at most
0.0168 mV of residual.

With 30 samples of mismatch at tt the error after trim lies between
−0.75 % and +1.62 % on the 500 Hz setting and between −0.84 % and
+1.00 % on the 8 kHz setting (run T). The 8 kHz error less the 500 Hz
error has a mean of −0.29 % and a sigma of 0.50 %. The search bounds the
larger of the two errors at half the sum of the largest step (2.44 %), the
size of that mean and 3 sigma of the tracking, which gives 2.11 %. The
bound is above the ±2 % of the trim rows, so it stands in the open list
(signoff/pending, row trim_mismatch_bound), although every sample lies
within the ranges above. The error after trim is a bounded quantization
error, so it is given as a range and a bound rather than as
mean ± 3 sigma. No row takes the trim under mismatch.

The figure shows f0 before and after trim from the records of run T. At
the crossings the untrimmed f0 at 27 C spans −11.4 % to +9.9 % and the
trimmed one −0.71 % to +1.17 %. At tt the untrimmed f0 of the 30 samples
spans −2.34 % to +1.62 %, and after trim every sample lies within the
range given above.

.. figure:: datasheet_trim.png
   :alt: f0 before and after trim at the crossings and under mismatch

   f0 against nominal before and after trim, extracted, run T. Left, the
   four crossings with no mismatch, at 27 C and at the crossing's own
   temperature and supply. Right, tt with 30 samples of mismatch at 27 C.

**Drift after trim.** The trim takes out process, capacitor and mismatch at
27 C, not temperature. Over 0 to 70 C and 1.08 to 1.32 V f0 still drifts
from −13.8 % to +10.7 % of its trimmed value (table above), because the
pin currents are held while U_T changes (section 8.1).

8.3 Trim register
-----------------

trim_ctrl (rtl/trim_ctrl.sv) holds the code in eight flip-flops, one for
each trim line, so that every line leaves a flip-flop output with no gate
after it and no decoding glitch reaches the mirrors. Its clock passes the
kit's integrated clock gate (sg13g2_lgcp_1), which load opens. The table
lists its ports.

==========  =========  ==============================================
Port        Direction  Function
==========  =========  ==============================================
clk         input      load clock, up to 50 MHz
rst_n       input      asynchronous reset, active low; sets c = 7
load        input      high around a rising clk edge to take the code
code[3:0]   input      trim code c, code[3] the most significant bit
trim[3:0]   output     trim3 … trim0 of section 3
trimb[3:0]  output     trimb3 … trimb0 of section 3
==========  =========  ==============================================

**Timing.** The code takes effect on the rising clk edge at which load is
high, and the lines have settled 1.1 ns after that edge at the slow
Liberty corner. Load and code may change up to 4 ns after a rising clk
edge and must then hold until the next one. With load low the clock gate
passes no edge to the flip-flops, and with the clock stopped after trim the
register draws only the cells' leakage. A chip that leaves the port open must tie its inputs low,
which holds the reset code.

**Layout.** The OpenROAD flow places and routes the register on the kit's
standard cells in a 40.3 × 37.8 um block (1524 um²), with supply straps
on Metal4 and the trim lines on the edge that faces bias_ref. The table
gives the flow bench's figures from run S. The slow Liberty corner is
1.08 V and 125 C, the fast 1.32 V and −40 C, the typical 1.2 V and 25 C.

====================================  ============  =========  ===========
Figure                                Slow          Fast       Limit
====================================  ============  =========  ===========
Setup slack, 20 ns clock              14.78 ns      15.38 ns   at least 0
Hold slack                            0.249 ns      0.071 ns   at least 0
Route DRC violations                  0                        0
Antenna violations                    0                        0
Cells, without fill                   25                       
Cell area                             600.6 um²                
Leakage                               36.9 nW       27.8 nW    
====================================  ============  =========  ===========

At the typical Liberty corner the leakage is 7.9 nW. The flow's own LVS
does not run on this platform, so the flow bench runs the platform's
KLayout LVS deck on the final GDS against the final CDL, with every port
also paired with the net of its own name, and found them to match
(flow_lvs, run S). An equivalence run (eqy) of the flow's final netlist
against the RTL found them equivalent (flow_equivalent, run S). The flow
bench also traces the final netlist:
every trim line is driven straight by a flip-flop and every flip-flop is
clocked through the clock gate.

**Testbench and interface.** The self-checking testbench (logic, run S)
makes 43 checks with none failing: the reset value, every code loaded and
read back on both line sets, a held code while code moves with load low,
a gate that passes no edge with load low and exactly one edge a load, and
a reset during a load. The interface bench (run S, tt) runs the RTL under
ngspice's d_cosim on the extracted bias_ref at the 8 kHz setting and loads
codes 0, 1, 2, 4, 8, 7 and 15, which a reversed or shifted bus would
swap. Each k is read against the reading at the reset code. The table
gives k on the F sink; the Q sink agrees within 0.0001.

=====  =======  =======
Code   k        Law
=====  =======  =======
0      0.8607   0.86
1      0.8805   0.88
2      0.9004   0.90
4      0.9400   0.94
8      1.0192   1.02
7      1.0000   1.00
15     1.1599   1.16
=====  =======  =======

The worst k error is 0.040 of a step (interface_k_error, limit 0.5), and
no code reads nearer another code's law value (interface_order). With the
code bus reversed inside trim_ctrl (the planted fault trim_bus, which run S
catches in both rows), a patched copy fails 29 of the testbench's checks
and reads k = 1.14 at code 7 on the interface bench, 6.98 steps off.

9. Recommended operating conditions
===================================

9.1 Normal operation
--------------------

The conditions below are those that the named runs cover.

======================  ==========================================  =====================================================
Condition               Value                                       Run, extracted unless stated
======================  ==========================================  =====================================================
Supply                  1.08 to 1.32 V                              every row of run S at slow_cold and fast_hot
Temperature             0 to 70 C                                   every row of run S at slow_cold and fast_hot
Input common mode       0.3 to 0.6 V, THD within 2 dB of 0.5 V      run CM, 8 kHz setting, slow_cold and fast_hot
Input common mode       0.2 to 0.7 V, THD at most −40 dBc, at       run CM, 8 kHz setting, 50 mVpp at 1.6 kHz: −40.9 dBc
                        slow_cold and fast_hot only. At 70 C with   at 0.2 V at fast_hot
                        slow or typical transistors 0.2 V fails
                        −40 dBc.
Input amplitude         50 mVpp at 400 Hz, 2 kHz setting            thd2k, run S: −72.7 dBc at worst
Input amplitude         at most 111 mV peak for −40 dBc at 400 Hz   model, 2 kHz setting, run S and modelcrossings
Input steps             +20 mV and −100 mV from 0.5 V               step8k and step500, run S: settle at every sample
IF source               2.402 to 41.43 nA                           the three settings of section 4, runs S and A
IQ/IF at the pins       1.038 to 1.382, one value a setting         ac500, ac2k, ac8k at tt, runs S and A
Trim code               0 to 15, searched at 27 C                   trim, run S; runs T and P
Supply ripple near f0   at most 90 uVrms                            psrr, run R; noise8k, run S
Output load             1 pF, plus at most 1 pF (LP), 2 pF (BP)     run OL, both settings, three corners
======================  ==========================================  =====================================================

The upper end of the input common-mode range is set by slow_cold, where
THD at 50 mVpp rises from −73.9 dBc at 0.5 V to −62.0 dBc at 0.65 V and
−41.3 dBc at 0.7 V, and the section fails at 0.8 V (−5.3 dBc). At
fast_hot THD is −73.1 dBc at 0.3 V and −74.8 to −75.0 dBc from 0.5 to
0.8 V. The lowpass gain at f0/5 is 1.020 to 1.039 at every level from 0.2
to 0.7 V. Of the two corners run, fast_hot degrades first below 0.3 V:
THD is −40.9 dBc at 0.2 V (−56.6 dBc at slow_cold), and at 0.1 V the
section no longer works at either corner (−14.0 and −19.4 dBc, lowpass
gain 0.47 and 0.76). At 70 C, slow and typical transistors fail −40 dBc
at 0.2 V. The input amplitude at −40 dBc is 161.3, 147.3 and 160.2 mV
peak on the extracted transistors at tt, slow_cold and fast_hot, and
161.6, 147.5 and 160.1 mV on the model (run H). The model gives 111.1 mV
at ff_hot_low (section 10), and the lowest figure is the one given above.

Near f0 a ripple on VDD reaches LP at about unity gain (+0.9 to +1.4 dB on
the 8 kHz setting and +0.4 to +0.5 dB on the 500 Hz setting over the
corners, psrr, run R). The supply ripple bound
keeps the LP ripple below the lowest integrated noise, 101.2 uVrms at
slow_cold (noise8k, run S), over the largest supply gain at that corner
(1.12, the LP peak at slow_cold). Below f0 the supply gain falls about
20 dB a decade, to −45 dB at 100 Hz on the 8 kHz setting and −24 dB on
the 500 Hz setting. Above f0 about −7 dB of it reaches LP up to 1 MHz,
because half of each node capacitor returns to VDD.

9.2 Large-signal limit of the Q loop
------------------------------------

While all three OTAs slew, BP − LP grows each half cycle by a factor of
r(r − 1)/((2 − r)(1 + r)) with r = G3/G, which reaches 1 at r = 1.618
(Q = 2.62). Above that ratio a large disturbance grows into a limit cycle.
This is a hand analysis, given in the DIGSOS plan design review, section 2
(finding R4). The 500 Hz setting carries the highest IQ/IF (1.382 at the
pins), so it sets the margin. There the step500 bench, which starts BP and
LP 0.4 V apart, settles in every one of 30 samples at every corner with
at most 0.068 mV of residual (stability_mismatch_500, run S), and 1/Q
stays at 0.435 or more at mean less 3 sigma on 100 samples (run M).

The overload recovery is the time from the start, with BP and LP 0.4 V
apart, until BP − LP stays within 1 mV of its settled value. The table
gives its mean, sigma and range over the 30 samples of run S at each
corner (step8k and step500, extracted). No row takes it.

=================  =====================  =====================  =====================
Setting            tt                     slow_cold              fast_hot
=================  =====================  =====================  =====================
8 kHz (step8k)     0.584 ms, σ 0.007      0.594 ms, σ 0.010      0.645 ms, σ 0.031
                   0.568 to 0.599 ms      0.572 to 0.615 ms      0.592 to 0.678 ms
500 Hz (step500)   13.49 ms, σ 1.07       13.54 ms, σ 0.88       12.36 ms, σ 0.62
                   12.12 to 16.60 ms      11.70 to 15.60 ms      11.45 to 14.36 ms
=================  =====================  =====================  =====================

The recovery is a large-signal ring-down, slower than the small-signal
decay time 2Q/ω0 (0.1 ms at 8 kHz, 1.6 ms at 500 Hz). Both benches run
under ngspice's step control (at most 1/16 and 1/24 of a period of f0),
which reads the recovery 2 to 8 % later than the fixed step of 125
points a period that was used before.

Run L raises IQ at fixed IF in steps of 4 % on the same bench, with the
events of step500: the start at 0 and the steps at 32 and 48 ms, each
judged by the peak-to-peak BP − LP over the last 8, 4 and 4 ms before the
next event. Against the 1 mV of the stability row the step still settles
at IQ/IF = 1.491 at tt, 1.493 at slow_cold and 1.544 at fast_hot, and no
longer settles at 1.546, 1.547 and 1.598. There the residual jumps, at
tt from 0.15 mV to 5.9 mV in one step of IQ. IQ/IF at the pins must
therefore stay below 1.49 on the 500 Hz setting, 7.9 % above the ratio in
use. The trim holds IQ/IF within 0.014 % over its codes, so it does not
move this margin.

Run L8 does the same on the 8 kHz setting with the events of step8k (0, 2
and 3 ms, judged over the last 0.5, 0.25 and 0.25 ms). The step settles
at IQ/IF = 1.240 at tt, 1.241 at slow_cold and 1.199 at fast_hot, and no
longer settles at 1.280, 1.281 and 1.239. Here the residual roughly
doubles with each 4 % step, at fast_hot from 0.052 mV at the ratio in use
to 0.76 mV at 1.199 and 1.47 mV at 1.239. IQ/IF at the pins must stay at
1.199 or below on the 8 kHz setting, 15.5 % above the ratio in use, so the
500 Hz setting keeps the smaller margin.

Q rises with f0 at a fixed IQ/IF, because the OTAs' gm lag grows with their
current (run Q, curve in section 7). If f0 is tuned by IF alone at the
ratio of one setting, Q reaches the limit of 2.62 at the f0 below; the
ratio of the 8 kHz setting does not reach it below 8 kHz. To hold Q = 2,
IQ/IF at the pins must follow the second table (run Q).

================  =======  =========  ========
Ratio held        tt       slow_cold  fast_hot
================  =======  =========  ========
500 Hz setting    2018 Hz  2298 Hz    1726 Hz
2 kHz setting     4215 Hz  4782 Hz    3575 Hz
8 kHz setting     none     none       none
================  =======  =========  ========

=========  ========  ======  =========  ========
IF source  f0 at tt  tt      slow_cold  fast_hot
=========  ========  ======  =========  ========
2.402 nA   499 Hz    1.378   1.389      1.378
4.849 nA   1001 Hz   1.334   1.347      1.327
9.787 nA   1997 Hz   1.267   1.283      1.256
20.14 nA   4027 Hz   1.166   1.188      1.151
41.43 nA   7982 Hz   1.030   1.058      1.010
=========  ========  ======  =========  ========

The second table gives IQ/IF at the pins for Q = 2 at every second IF of
the nine that run Q took; doc/qtrack.toml holds all nine. The same IF
gives a lower f0 at fast_hot (479 Hz to 7342 Hz over the sweep).

9.3 Supply ramp and open bias pins
----------------------------------

With both bias currents present and the supply ramped from 0 V to VDD in
100 us on the 500 Hz setting, LP and BP − LP come within 5 mV of their
final values in 2.00 to 4.07 ms over the three corners (startup, run S).
Bias currents that arrive 1 ms after the supply, and a 10 ms supply ramp
with the trim lines rising with VDD, were run at the three corners
(run U). The table gives the settling time from the start and from the
bias edge or the end of the ramp.

=====================  ===========  ===========  ===========  ======================
Start-up               tt           slow_cold    fast_hot     From
=====================  ===========  ===========  ===========  ======================
100 us ramp            2.84 ms      2.00 ms      4.07 ms      start
Bias 1 ms after VDD    3.81 ms      3.64 ms      4.49 ms      bias edge
10 ms ramp             1.87 ms      1.15 ms      1.94 ms      end of the ramp
=====================  ===========  ===========  ===========  ======================

The operating point at the start of each run converged by gmin stepping or
directly, except with the bias held off at slow_cold, where ngspice's
transient fallback found it after gmin and source stepping failed. With no
supply and no bias that point is not well defined, and the run that follows
settles normally.

With a bias pin open the section behaves as below, on the 500 Hz setting
(``make pins``, benches/pins_open.sp, extracted, tt, slow_cold and
fast_hot, no mismatch). With IQ open, OTAQ carries no current, so the
section becomes two cascaded follower-integrators. LP still follows IN at
DC (gain 0.990 to 0.998, LP within 1.8 mV of 0.5 V) and f0 is unchanged,
but Q falls to 0.53 to 0.57 (the bandpass peak gain). With IF open, the
integrator OTAs carry no current and no signal passes: the lowpass gain at
1 Hz is below 0.0006 and LP rests at 0.10 to 0.47 V and BP at 0.3 to
247 mV, set by leakage.

10. Model
=========

The Verilog-A model (model/ota.va, compiled by OpenVAF) represents each OTA
as I_out = I_max·tanh((v+ − v− − V_os)/V_L) through one pole, less
g_o·(v_out − V_cm), with white and 1/f input noise, a capacitance c_in
from each input to ground, c_diff between the inputs and c_out at the
output. At every corner the model bench fits these parameters to wide_ota
and wide_ota_q on the extracted bias_ref and tail_bank, measures node_cap,
runs the model section with the transistor section's source, loads and
the extracted wiring of the drawn macros, and runs the extracted transistor
section beside it. The
table gives the comparison at the three corners (run S) and at the two
crossings that move f0 most (``make modelcrossings``, extracted cells).

==============  ===========  ===========  =========  =============  ========
Corner          f0 error,    f0 error,    Q error,   Model Q,       DR,
                500 Hz       8 kHz        larger     500 Hz/8 kHz   2 kHz
==============  ===========  ===========  =========  =============  ========
tt              −0.18 %      −1.07 %      +0.38 %    2.03/2.04      59.0 dB
slow_cold       −0.16 %      −0.89 %      +0.40 %    1.98/1.93      59.2 dB
fast_hot        −0.63 %      −1.24 %      +1.42 %    2.04/2.13      57.8 dB
ss_cold_low     −0.17 %      −1.32 %      +0.20 %    2.08/2.26      60.8 dB
ff_hot_low      −0.52 %      −0.86 %      +1.44 %    1.97/1.84      55.6 dB
==============  ===========  ===========  =========  =============  ========

Before the terminal capacitances were added the model ran 1.4 to 2.7 %
high in f0 and 3.9 to 6.1 % high in Q at every corner. With them the
larger f0 error is −0.9 to −1.3 % and the larger Q error +0.2 to +1.4 %
at the corners and the two crossings (model_f0_fit within ±2 % and
model_q_error within ±5 % in run S). The
DIGSOS design notes, section 11.1, give the three tries. The dynamic range
is the rms input amplitude at which lowpass THD at 400 Hz reaches
−40 dBc, over the model's lowpass output noise from 1 Hz to 80 kHz, both
at the 2 kHz setting. The −40 dBc point of the model is 161.6 mV peak at
tt, 147.5 mV at slow_cold and 160.1 mV at fast_hot (run S), and
202.0 mV at ss_cold_low and 111.1 mV at ff_hot_low (``make
modelcrossings``). The model's
lowpass noise at the 8 kHz setting is 109.6 uVrms at tt against
114.0 uVrms for the extracted section (noise8k, run S).

The fitted parameters at tt are listed below, each from the model bench of
run S. The model bench prints them at every corner.

==============  ============  ============  ============  ============  ============  ============
Parameter       wide_ota      wide_ota_q    wide_ota      wide_ota_q    wide_ota      wide_ota_q
                500 Hz        500 Hz        2 kHz         2 kHz         8 kHz         8 kHz
==============  ============  ============  ============  ============  ============  ============
I_max           2.204 nA      3.063 nA      8.785 nA      11.23 nA      35.91 nA      37.43 nA
V_L             62.6 mV       62.6 mV       62.7 mV       62.6 mV       63.4 mV       63.1 mV
gm lag at f0    4.12°         4.38°         7.39°         8.11°         14.51°        17.44°
pole            7.03 kHz      6.61 kHz      15.5 kHz      14.2 kHz      31.4 kHz      25.9 kHz
g_o             40.6 pS       56.7 pS       159 pS        202 pS        659 pS        686 pS
V_os            −0.54 mV      −0.54 mV      −0.52 mV      −0.52 mV      −0.49 mV      −0.50 mV
c_in            7.6 fF        11.9 fF       7.6 fF        11.8 fF       7.6 fF        11.7 fF
c_diff          78.0 fF       118.1 fF      79.5 fF       120.1 fF      86.6 fF       127.2 fF
c_out           24.8 fF       44.0 fF       25.3 fF       44.7 fF       26.4 fF       45.5 fF
white noise     1776 nV/√Hz   1509 nV/√Hz   857 nV/√Hz    762 nV/√Hz    400 nV/√Hz    399 nV/√Hz
1/f corner      12.4 Hz       11.5 Hz       46.2 Hz       39.7 Hz       173 Hz        123 Hz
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
     - bias_char (bias_ref_ratio 1.0012 to 1.0112, run C).
   * - Stacked mirror devices
     - Every mirror device is a series stack of 10 um long devices (ten
       0.35/10 um a unit in the OTA NMOS mirrors, twenty-four a side at
       the bottom of bias_ref), so that the diode VGS stays at 2.5 U_T or
       more at fast_hot and the mismatch meets the Q margin (DIGSOS design
       notes, sections 3.1, 3.5 and 4.5).
     - ota_char (wide_ota_offset at most 0.80 mV, run C), q_margin_mismatch
       (run S) and the 100-sample margin (run M).
   * - Three-unit Q OTA
     - OTAQ has three units of every device against two in each integrator
       OTA, and the tail bank holds both tail groups in one matched row, so
       G3/G is a drawn unit ratio (section 5).
     - ota_char (wide_ota_q_density 1.0048 to 1.0082) and bias_char
       (tail_bank_ratio 1.0011 to 1.0068), run C, and q_mismatch (run S).
   * - Pin currents chosen with the lag in place
     - The mirror poles lag each OTA's gm at f0, which raises Q. IQ and IF
       are chosen per setting at tt with the lag in place, so IQ/IF at the
       pins is 1.382, 1.274 and 1.038 instead of 1.5 (section 4).
     - ac500 and ac8k (run S) and ac2k (run A) at tt, and q_8k and
       q_mismatch_8k over the corners (run S).
   * - Output load
     - LP and BP are the integrator nodes themselves, with no buffer. The
       benches load each with the specification's 1 pF. Up to 1 pF more on
       LP, or 2 pF more on BP, holds Q within 1.5 to 2.5 at every corner on
       both settings (section 3).
     - ac500 and ac8k with 0, 0.5, 1 and 2 pF added on LP or on BP, three
       corners (run OL).

12. Fourth-order band filter
============================

band4 is a fourth-order band filter built from two DIGSOS sections in
cascade. IN drives the first section, and the first section's lowpass
output LP1 drives the second section's input. LP and BP are the second
section's outputs, and the band output is read differentially as BP − LP.
One bias macro serves both sections from one pair of bias pins and one
trim code, so band4 takes the pin currents of section 4 and the trim law of
section 8.2. It draws 0.764 uW at tt on the 8 kHz setting at the reset
code (band4_power8k, run B, extracted).

12.1 Block diagram
------------------

Each section is an unchanged sos_core. The bias macro, bias2, holds
bias_ref2 and two unchanged tail_banks, one a section. bias_ref2 is
bias_ref with a second 1:1 pair of f_sink and q_sink outputs on the same
input diodes, cascode gates and trim lines, so both pairs carry the
trimmed pin currents and each section has the tail bank and diode loading
that it was signed off with in digsos. Both pairs copy slightly lower than
the single pair of bias_ref, because the input diodes also carry the gate
current of the second pair. The trim takes this up at 27 C. A 1 pF
cap_cmim to VSS is placed on LP1 and on BP1, because the first section's Q
rests on the 1 pF output loads with which the section was signed off.

::

                       trim3..0, trimb3..0
                              │
                              ▼
   IF ──►┌───────────┐ f_sink, q_sink   ┌───────────┐ tail1a, tail2a, tailqa
   IQ ──►│ bias_ref2 │─────────────────►│ tail_bank │──────────────► sos_core 1
         │           │ f_sink2, q_sink2 ├───────────┤ tail1b, tail2b, tailqb
         │           │─────────────────►│ tail_bank │──────────────► sos_core 2
         └───────────┘                  └───────────┘
           k(c) = (43 + c)/50 on all four sinks                bias2

   IN ──►┌────────────┐ LP1  ┌────────────┐──► LP
         │ sos_core 1 │──┬──►│ sos_core 2 │
         └─────┬──────┘  │   └────────────┘──► BP       band output BP − LP
               │ BP1     │ LP1
             1 pF      1 pF
               │         │
              VSS       VSS

With D_i(s) the denominator of section i, the band response is the first
section's lowpass times the second section's bandpass,

.. math::

   H_{band}(s) = \frac{BP - LP}{IN} = \frac{\tau_2 s}{D_1(s)\,D_2(s)},
   \qquad D_i(s) = \tau_i^2 s^2 + \tau_i s/Q_i + 1 .

For equal sections at Q = 2 the peak lies at 0.969 f0 with a gain of 4.06,
so the band centre sits about 3 % below the sections' own f0. band4 has
the pins of digsos in the same order (section 3). The signal pins are
listed below.

=====  =========  =======================================================
Pin    Direction  Function
=====  =========  =======================================================
in     input      signal input of the first section, 0.5 V common mode
lp     output     second section's LP, the fourth-order lowpass
bp     output     second section's BP, the band output is BP − LP
=====  =========  =======================================================

12.2 Runs
---------

The figures of this section come from the runs below. The corners of run B
are those of run S (section 6.1), and every run takes band4 at the pin
currents of section 4.

===  ===================================  ================  =====================================================
Run  Command                              Netlists          Scope
===  ===================================  ================  =====================================================
B    ``signoff run signoff/band4.toml``   extracted         every band4 row, three corners, no mismatch
A    ``make datasheet``                   extracted         band4_ac500, band4_ac2k and band4_ac8k at tt
BS   ``make band4sections``               extracted         each section's f0, Q and peak shortfall in band4
BM   ``make band4mismatch``               extracted         band4_step500, 30 samples, three corners
BO   ``make band4model``                  extracted, model  two model sections in cascade against band4
===  ===================================  ================  =====================================================

Run B ended in SIGNOFF PASS, with every row met at every corner and its
planted fault (band4_tap, the second section fed from BP1) caught by
skirt_high_8k. At slow_cold the operating points of band4_ac500,
band4_thd2k and the trim bench's 500 Hz runs converge only by ngspice's
transient fallback, which is given 20 ms.

band4's drawn cells (bias_ref2, bias2 and band4) are also checked by run C,
with DRC, LVS and extraction, all passed, and the row band4_centre_500,
481.7 Hz at tt against 350 to 650 Hz.

12.3 Response
-------------

The figure shows the band response at the three settings. The 2 kHz
setting has no row, so run A takes it from a bench of its own
(band4_ac2k in sweeps/band4model.toml).

.. figure:: datasheet_band4.png
   :alt: band4 band response at the three settings

   Magnitude of (BP − LP)/IN at the three settings, extracted, tt
   (run A). The band centre is 482.2 Hz, 1926 Hz and 7677 Hz and the peak
   gain 4.149, 4.156 and 4.017.

The rows of signoff/band4.toml are listed below, each from run B on the
extracted netlists at tt, slow_cold and fast_hot. Typical is the tt figure.
The centre rows take the specification's ±30 % window of the section's f0
on the band centre, at the reset code with no trim. The bounds of the
shape rows (peak, band and skirts) are the extremes of the band response
over a box of each section's Q, the ratio of their f0 and their peak
shortfall, measured inside the extracted band4 (run BS). The DIGSOS design
notes, section "Fourth-order band filter", derive them.

===============  ==========================================  =======  =======  ========  ==============  =====  =============
Row              Condition                                   Least    Typical  Greatest  Limit           Unit   Bench
===============  ==========================================  =======  =======  ========  ==============  =====  =============
centre_500       band centre, 500 Hz setting, no trim        463.2    482.2    482.2     350 to 650      Hz     band4_ac500
centre_8k        band centre, 8 kHz setting, no trim         6934     7677     7723      5600 to 10400   Hz     band4_ac8k
peak_500         band peak gain, 500 Hz setting              4.149    4.149    4.230     3.77 to 4.67           band4_ac500
peak_8k          band peak gain, 8 kHz setting               3.590    4.017    4.350     3.22 to 4.85           band4_ac8k
band_500         −3 dB band over the centre, 500 Hz          0.3131   0.3167   0.3167    0.300 to 0.326         band4_ac500
band_8k          −3 dB band over the centre, 8 kHz           0.2976   0.3128   0.3346    0.287 to 0.344         band4_ac8k
skirt_low_500    below the peak at centre/4, 500 Hz          23.81    23.81    23.99     22.9 to 24.6    dB     band4_ac500
skirt_low_8k     below the peak at centre/4, 8 kHz           22.69    23.63    24.28     21.7 to 24.9    dB     band4_ac8k
skirt_high_500   below the peak at 4 × centre, 500 Hz        47.99    47.99    48.21     at least 45.8   dB     band4_ac500
skirt_high_8k    below the peak at 4 × centre, 8 kHz         51.23    53.05    54.35     at least 44.4   dB     band4_ac8k
noise_band       band output, 1 Hz to 80 kHz, 8 kHz setting  170.8    199.7    237.0     at most 292     uVrms  band4_noise8k
thd_lp           LP, 20 mVpp at 400 Hz, 2 kHz setting        −79.8    −79.8    −77.4     at most −40     dBc    band4_thd2k
power            VDD and both pins, 8 kHz setting, tt        –        0.764    –         at most 1       uW     band4_power8k
stability_500    band output after the step events           0.067    0.089    0.119     at most 1       mV     band4_step500
trim_centre_500  centre after trim, 500 Hz, 27 C, 1.2 V      −1.46    +0.30    +0.30     −2 to 2         %      trim
trim_centre_8k   centre after trim, 8 kHz, 27 C, 1.2 V       −1.09    −0.37    +0.26     −2 to 2         %      trim
===============  ==========================================  =======  =======  ========  ==============  =====  =============

Power is specified at tt only, so it has one figure. In thd_lp the least
figure is the lowest distortion (tt) and the greatest the highest
(fast_hot). At the reset code the band centre lies 3.6 % to
7.4 % below 500 Hz and 3.5 % to 13.3 % below 8 kHz over the corners. The
largest drop is at fast_hot on the 8 kHz setting, as for the section's f0
(section 8.1).

12.4 Power and noise
--------------------

The power row counts each bias pin at its own pin voltage, as for the
section (section 6.5). At tt on the 8 kHz setting band4 draws 0.7227 uW
from VDD and 0.0417 uW at the two pins, 0.764 uW in all (band4_power8k,
run B). The VDD figure is about twice the section's 0.3652 uW, and the
pins carry the same currents as the section's. band4_ac8k prints 36.58 nA
and 37.96 nA at the pins at tt. Counted at 1.2 V they take 0.0894 uW, so
band4 with its bias currents drawn from VDD takes 0.812 uW, and 0.849 uW
with the trim register's largest leakage (36.9 nW, section 6.5). Run B
takes power at tt only.

The band output carries the first section's noise through the band
response and the second section's through its own BP − LP. The noise row's
292 uVrms is the section's 150 uVrms (noise_lp) times 1.951, the largest
ratio of that sum to the section's lowpass noise over the 8 kHz box of the
shape rows. Run B gives 199.7 uVrms at tt, 170.8 uVrms at slow_cold and
237.0 uVrms at fast_hot from 1 Hz to 80 kHz, of which 17.9 to 21.4 uVrms
lies below 1 kHz. That is 1.69 to 1.80 times the section's lowpass noise at
the same corner (noise_lp, run S).

12.5 Linear range and settling
------------------------------

band4_thd2k drives IN with 20 mVpp at 400 Hz on the 2 kHz setting and reads
the THD of LP, the fourth-order lowpass. The 10 mV amplitude is the
section's own 25 mV of thd2k over Q = 2.5, so the first section's LP1,
which peaks near f0, stays within the swing that thd2k signs off at every
frequency, and the second section sees the same swing. Row thd_lp holds
the specification's −40 dBc at that amplitude. LP carries 10.70 mV at tt
and slow_cold and 10.85 mV at fast_hot, with THD of −79.8 dBc, −79.2 dBc
and −77.4 dBc (run B). The amplitude at which the THD of band4 reaches
−40 dBc has not been run.

band4_step500 starts both sections with BP and LP 0.4 V apart and then
applies step500's events, +20 mV at 32 ms and −100 mV at 52 ms, judged by
the peak-to-peak BP − LP over the last 8, 5 and 5 ms of the three
intervals. The small steps are 20 ms apart against step500's 16 ms,
because the band output of two sections decays as t·e^(−t/τ). The largest
residual follows the −100 mV step at every corner, 0.089 mV at tt,
0.067 mV at slow_cold and 0.119 mV at fast_hot, against the 1 mV of
stability_500. The start settles within 1 mV of its final value after
16.85 ms at tt, 17.26 ms at slow_cold and 13.78 ms at fast_hot (run B).

12.6 Trim
---------

The trim bench searches the code on the band centre on the 500 Hz setting
at 27 C and 1.2 V with the corner's process and capacitor, keeps of the two
codes that bracket 500 Hz the one whose larger error over the 500 Hz and
8 kHz settings is smaller, and holds it, as for the section (section 8.2).
The drift is from 27 C and 1.2 V to the corner's own temperature and
supply. The table gives the results of run B.

=========  ====  =============  ============  =============  ============
Corner     Code  Error, 500 Hz  Error, 8 kHz  Drift, 500 Hz  Drift, 8 kHz
=========  ====  =============  ============  =============  ============
tt         9     +0.30 %        −0.37 %       0              0
slow_cold  14    −1.46 %        +0.26 %       +8.45 %        +9.34 %
fast_hot   6     −0.88 %        −1.09 %       −8.45 %        −14.09 %
=========  ====  =============  ============  =============  ============

Both errors stay within ±2 % at every corner, the largest being −1.46 % on
the 500 Hz setting at slow_cold. Because the band centre sits below the
sections' f0 and bias_ref2 copies slightly low, band4 keeps codes two to
three above the section's (7, 11 and 4 in section 8.2), and at slow_cold
one code inside the top of the range. The section keeps code 13 at
ff_hot_low, two codes below the top, so band4 may run out of range there.
The crossings have not been run on band4.

12.7 Records outside CI
-----------------------

Two records on band4 are made outside CI, on the extracted band4 at
tt, slow_cold and fast_hot. ``make band4mismatch`` runs band4_step500 under
30 samples of mismatch with fixed seeds and writes doc/band4_mismatch.toml
(run BM), and ``make band4model`` runs two sections of fitted tanh OTAs in
cascade against band4 and writes doc/band4_model.toml (run BO).

The table gives the step record of run BM, over the samples of each
corner that printed a figure. The residual is the largest peak-to-peak
BP − LP over the last 8, 5 and 5 ms of the three intervals of
band4_step500, as in stability_500, and the recovery is the time from the
0.4 V start until BP − LP stays within 1 mV.

=========  =======  =========  ========  ==================  ==================
Corner     Figures  Over 1 mV  Residual  Residual, range     Recovery, range
                               mean
=========  =======  =========  ========  ==================  ==================
tt         30       0          0.101 mV  0.034 to 0.389 mV   13.19 to 21.33 ms
slow_cold  27       0          0.080 mV  0.021 to 0.394 mV   14.61 to 21.49 ms
fast_hot   30       0          0.133 mV  0.048 to 0.377 mV   12.45 to 18.67 ms
=========  =======  =========  ========  ==================  ==================

Every sample that printed a figure settles. Three samples at slow_cold
(5, 16 and 25) gave no figure. Their operating point falls back to
ngspice's transient one, which drops the initial condition that starts
both sections 0.4 V apart, so the first event is not applied and the step
measurement stops there. These three stand as misses in signoff/pending
(band4_step_mismatch). No row takes the step under mismatch.

The model bench fits the OTAs on the drawn blocks at each corner, as for
the section (section 10), and runs the model band filter beside the
extracted band4. The table gives the model's band centre and peak gain
against the transistors' (run BO, no mismatch).

=========  ==============  ============  ==============  ============
Corner     Centre, 500 Hz  Peak, 500 Hz  Centre, 8 kHz   Peak, 8 kHz
=========  ==============  ============  ==============  ============
tt         +0.97 %         −0.11 %       −0.10 %         −2.91 %
slow_cold  +4.12 %         −6.52 %       −0.59 %         −2.69 %
fast_hot   +1.13 %         +0.61 %       +2.26 %         −1.45 %
=========  ==============  ============  ==============  ============

The largest differences are at slow_cold on the 500 Hz setting, where the
model's centre is 487.3 Hz against 468.0 Hz and its peak gain 3.954
against 4.230. No row takes the model of band4.

``make band4sections`` (run BS) writes doc/band4_sections.toml, each
section's f0, Q and peak shortfall inside band4, from which
sweeps/band4bounds.py derives the bounds of the shape rows.

12.8 Layout
-----------

band4 is drawn as one macro. The two sos_cores sit side by side over bias2,
with the 1 pF units of LP1 and BP1 in the gap between them, the two
tail_banks under the cores and bias_ref2 at the bottom.

.. figure:: band4_layout.png
   :alt: Drawn band4 filter

   band4, two sos_cores on the bias2 macro, from the GDS that
   ``make layout`` writes. Drawn layout, no corner applies.

The size of each new cell and macro is given below, from the GDS, with
the wiring capacitance that Magic extracts beyond the devices in the
netlists of run B.

==========  ==================  ==========  ========
Cell        Size                Area        Wiring
==========  ==================  ==========  ========
bias_ref2   276.35 × 573.93 um  158606 um²  7381 fF
bias2       432.65 × 622.03 um  269121 um²  8587 fF
band4       644.00 × 764.21 um  492151 um²  10346 fF
==========  ==================  ==========  ========

The rows of run C on band4's own cells are listed below, on the extracted
cells at the three corners. bias2_char sets each output pair of bias_ref2
against the other, bias2_tails reads the tails of both banks with the tail
pins held at 0.95 V, and trim2_char runs bias_ref2 at every code.

======================  ======================================================  ======  =======  ========  ============  ====  ===========
Row                     Condition                                               Least   Typical  Greatest  Limit         Unit  Bench
======================  ======================================================  ======  =======  ========  ============  ====  ===========
bias_ref2_ratio         IQ/IF of the first pair, 500 Hz setting                 1.0017  1.0039   1.0155    0.97 to 1.03        bias2_char
bias_ref2_ratio2        IQ/IF of the second pair, 500 Hz setting                1.0017  1.0039   1.0155    0.97 to 1.03        bias2_char
bias_ref2_pair_copy     second pair's sink over the first's, 500 Hz setting     0.9999  1.0000   1.0000    0.995 to 1.005      bias2_char
bias_ref2_pair_copy_8k  second pair's sink over the first's, 8 kHz setting      1.0000  1.0000   1.0000    0.995 to 1.005      bias2_char
trim2_monotonic         smallest trim step of both pairs, 500 Hz setting        0.8933  0.9521   0.9521    above 0       1/50  trim2_char
trim2_monotonic_8k      smallest trim step of both pairs, 8 kHz setting         0.8773  0.9300   0.9300    above 0       1/50  trim2_char
trim2_off_state         off switches at codes 0 and 15, fast_hot                –       –        0.0977    below 0.25    step  trim2_char
bias2_ratio_a           IQ/IF from the pins to the first bank, 500 Hz setting   1.0030  1.0070   1.0224    0.97 to 1.03        bias2_tails
bias2_ratio_a_8k        IQ/IF from the pins to the first bank, 8 kHz setting    1.0026  1.0043   1.0119    0.97 to 1.03        bias2_tails
bias2_ratio_b           IQ/IF from the pins to the second bank, 500 Hz setting  1.0031  1.0069   1.0225    0.97 to 1.03        bias2_tails
bias2_ratio_b_8k        IQ/IF from the pins to the second bank, 8 kHz setting   1.0026  1.0043   1.0119    0.97 to 1.03        bias2_tails
band4_centre_500        band centre, 500 Hz setting, tt                         –       481.7    –         350 to 650    Hz    band4_centre
======================  ======================================================  ======  =======  ========  ============  ====  ===========

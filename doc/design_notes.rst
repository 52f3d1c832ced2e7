.. ===========================================================================
.. design_notes.rst           DIGSOS design notes and records
.. ===========================================================================

=====================
DIGSOS design notes
=====================

1. First cut
============

The first cut builds every block as sg13_lv transistors and cap_cmim, sized
toward the joint budgets of the plan's section 4. All figures below come
from the schematic netlists with estimated wire loads. No layout has been
drawn and no figure comes from an extracted netlist or a model. Each figure
names the testbench and corner that printed it, run as
``signoff sim signoff/digsos.toml BENCH --corner CORNER``, or the whole
``signoff run signoff/digsos.toml``.

1.1 Blocks
----------

The first-cut sizes that set each budget are summarised below. The final
sizes, chosen for the Q margin, are given in section 4.5. The reason for each
size is written beside the device in its netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Sizes
   * - bias_ref
     - Two cascoded 1:1 NMOS mirrors. Each bottom device is a stack of
       twelve 10 um devices at W/L 1/20, 6 um wide on the IF side (720 um²)
       and 9 um on the IQ side (1080 um²), so both run at one density. Each
       cascode is a stack of four 10 um devices at W/L 1/40 (1 um and
       1.5 um wide). 64 devices.
   * - tail_bank
     - Plain PMOS mirrors, bulk at VDD. One unit is three 8.5/9.5 um
       devices in series (W/L 0.3, 242 um²). The IF diode, tail1 and tail2
       have two units each, the IQ diode and the Q tail three each.
       36 devices.
   * - wide_ota
     - PMOS pair of 8/4 um units with its well on the tail. NMOS mirror
       units of seven 0.25/10 um in series (W/L 1/280 a unit). PMOS mirror
       units of two 1.4/7 um in series (W/L 1/10). wide_ota has two units a
       device (68 devices) and wide_ota_q three (102 devices). The netlists
       of these three leaf blocks are typed out by spice/cells.py, which
       holds the sizes.
   * - follower_integrator
     - One wide_ota as a follower and eight 1.25 pF cap_cmim units of
       28.82 um square, four to VDD and four to VSS, signal on the top
       plate.

1.2 Budgets
-----------

The table below gives each budget of the plan's section 4 with the first
cut's worst figure and the run that printed it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Budget
     - Requirement
     - First cut, worst
     - Run, status
   * - Input headroom
     - pair \|VGS\| at most 0.45 V at slow_cold
     - 0.313 V, 8 kHz setting
     - ota_char slow_cold, met
   * - Diode VDS
     - NMOS mirror diode VGS at least 2.5 U_T at fast_hot, 500 Hz setting
     - 2.46 U_T (wide_ota_q), 2.49 U_T (wide_ota)
     - ota_char fast_hot, missed by 0.04 U_T (1 mV)
   * - Excess phase
     - gm lag at most 6 degrees at f0, both settings
     - 7.9 degrees (wide_ota_q) and 7.3 degrees (wide_ota) at 8 kHz,
       2.1 degrees at 500 Hz
     - ota_char slow_cold, missed by 1.9 degrees on the 8 kHz setting
   * - Q spread
     - 1.7 to 2.3 at every corner
     - 1.938 to 2.059
     - ac500, ac8k, met
   * - Q mismatch
     - sigma(Q)/Q at most 8 %
     - 5.7 % (mean 2.02, 3 sigma span 1.676 to 2.366)
     - ac500 tt, 30 samples, met
   * - Systematic offset
     - at most 1 mV an OTA at every corner
     - 0.854 mV (wide_ota_q, fast_hot, 500 Hz setting)
     - ota_char, met
   * - Offset
     - LP mean and 3 sigma within 15 mV
     - -6.8 to 7.2 mV
     - offset500 tt, 30 samples, met
   * - Noise
     - at fast_hot, white at most 115 uVrms, flicker at most 50 uVrms,
       total at most 150 uVrms
     - 140.1 uVrms in all, 34.4 uVrms below 1 kHz and 135.8 uVrms above
     - noise8k fast_hot. Total met. The part above 1 kHz, taken as the
       white part, misses the white budget by 21 uVrms.
   * - THD
     - at most -40 dBc
     - -72.0 dBc
     - thd2k slow_cold, met
   * - f0 spread
     - within 30 % at the corners and crossings
     - -1.7 % (500 Hz) and -3.8 % (8 kHz) at fast_hot
     - ac500, ac8k, met at the three corners; the crossings have not been
       run
   * - IQ/IF copy
     - tails copy within a few percent at every corner
     - tailq +2.9 %, tail1 +0.9 % at fast_hot on the 500 Hz setting, so
       IQ/IF at the tails is 1.3 % above tt
     - bias_char fast_hot, met
   * - Bias headroom
     - sink cascode saturated at slow_cold, tail VSD at least 4 U_T
     - 329 mV of margin on the 8 kHz setting, tail VSD 5.5 U_T
     - bias_char slow_cold, met

By block, wide_ota misses the diode VDS and excess-phase budgets and the
white part of the noise budget. bias_ref and tail_bank meet theirs.
follower_integrator and digsos carry no budget beyond the section rows.

The ratio spread sigma(IQ/IF) of the bias chain alone was 1.35 % at the
first sizes (budget 1.5 %). It has not been run alone again after the
bias_ref bottom area was raised 2.25 times and the tail unit area twice.

2. Offset without mismatch
==========================

The lowpass offset to the input of the nominal section, with no mismatch
drawn, is given below for each corner. It was printed by
``signoff sim signoff/digsos.toml offset500 --samples 0 --corner NAME``.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Corner
     - LP - IN
   * - tt
     - 0.84 mV
   * - slow_cold
     - 0.54 mV
   * - fast_hot
     - 1.61 mV

3. Design failures
==================

3.1 Bias mirrors copied 2.4 times too much at fast_hot
------------------------------------------------------

The first bias_ref, with single long NMOS devices, gave 6.3 nA of tail
current for 2.4 nA in at fast_hot on the 500 Hz setting. Long sg13_lv NMOS
conducts about 25 nA per unit W/L at VGS = 0 at ff and 70 C, so a diode at
1.2 nA sat at 7 to 20 mV and the input cascode fell into triode. A narrow
device does not help, because a 0.15/10 um diode still sits near 1 U_T at
1.2 nA there. The bottom devices were rebuilt as series stacks of 10 um
devices at W/L 1/20, and the cascodes as stacks at W/L 1/40. The tails now
copy within +2.4 % (tail1) and +3.4 % (tailq) at fast_hot on the 500 Hz
setting (``signoff sim signoff/digsos.toml bias_char --corner fast_hot``).

The same effect sets the OTA mirror diodes. The plan's rule of W/L about
1/60 for a VGS of 2.5 U_T at fast_hot does not hold for a single device
on this kit, so the OTA mirrors use stacks of 10 um devices in series.

3.2 Q of 2.95 at 8 kHz with the ideal bias ratio
------------------------------------------------

With IQ/IF = 1.5, as weak-inversion theory gives for Q = 2, ac8k printed
Q = 2.95 at tt. At the first sizes each OTA's gm lagged by 5.4 degrees at
f0 on the 8 kHz setting and 1.5 degrees on the 500 Hz setting
(``ota_char`` at tt), which lowers 1/Q by about 0.16 at 8 kHz. IQ and IF
are therefore chosen per setting at tt with the lag in place. With the
final sizes (section 3.5) the lag is 7.2 and 2.0 degrees, and IQ/IF at the
pins is 1.448, 1.395 and 1.270 for 500 Hz, 2 kHz and 8 kHz.

3.3 Noise sweep stopped short of 80 kHz
---------------------------------------

``noise ... dec 50 1 80k`` ends at 79.4 kHz, because a decade sweep stops
at its last grid point below the stop frequency, and measure.noise refused
a record that does not reach its upper limit. The sweep now ends at
100 kHz and the integral is taken to 80 kHz.

3.4 Step residual read as a missing unit prefix
-----------------------------------------------

signoff refused a step8k residual of 0.0002 mV, taking it for a figure in
the wrong unit. The figure is right: at 8 kHz the ringing decays with a
time constant of 80 us, so 1.5 ms after each event less than 1 uV is left.
The bench now lists the figure as printed.

3.5 Q margin under mismatch
---------------------------

A second reading of the plan showed that corner spread and mismatch add in
1/Q, and that above Q = 2.62 (G3/G = 1.618) a large disturbance grows into
a limit cycle. The project row q_margin_mismatch holds 1/Q at 0.4 or more
(Q at most 2.5) at mean less 3 sigma in every corner. The first full
section missed it: mean less 3 sigma of 1/Q was 0.373 at tt and 0.359 at
slow_cold, with sigma(1/Q) of 0.036 to 0.040
(``signoff run signoff/digsos.toml``).

The spread was split at tt with 30 samples, mismatch switched off in all
but one group of devices each time. The OTA NMOS mirrors gave 0.0248 in
1/Q, the bias chain 0.0191, the OTA PMOS mirrors 0.0177 and the input
pairs 0.0004. Area in the bias chain costs no phase. Area in the OTA
mirrors lowers their poles, and the PMOS mirror buys about four times
more matching for each degree of lag at 8 kHz than the NMOS mirrors do.
Three sizings were tried, each measured with ``signoff sim`` on ac500 at
tt and slow_cold (30 samples), ota_char at tt and fast_hot and noise8k at
fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 12 12 24

   * - Try
     - Change
     - sigma(1/Q) tt
     - sigma(1/Q) slow_cold
     - Lag at 8 kHz, tt
     - Result
   * - 1
     - bias_ref bottom area 4 times (two stacks of sixteen devices), tail
       unit and PMOS mirror area twice
     - 0.0269
     - 0.0298
     - 6.0 and 6.3 degrees
     - rejected: one slow_cold sample lost its operating point, so the
       row was not measured
   * - 2
     - bias_ref bottom area 2.25 times (stacks of twelve), tail unit and
       PMOS mirror twice, NMOS mirror units of eight 0.3/10 um (1.6 times)
     - 0.0265
     - 0.0300
     - 9.0 and 9.5 degrees
     - rejected: 3.6 degrees more lag than try 1 for no gain that 30
       samples resolve
   * - 3
     - as try 2, with NMOS mirror units of seven 0.25/10 um
     - 0.0281
     - 0.0313
     - 7.2 and 7.6 degrees
     - kept

With 100 samples at tt, sigma(1/Q) fell from 0.041 at the first sizes to
0.027 with try 3. The NMOS mirror part does not fall as the square root of
area: about 1.3e-4 of its variance in 1/Q stayed at 4 times the area, and
its cause has not been found. Try 3 was kept because its seven-device
NMOS stack also brings the diode VGS to 2.5 U_T and the built-in offset
under 1 mV at fast_hot. Its cost is gm lag above the plan's 6 degrees on
the 8 kHz setting, which the pin currents chosen at tt absorb, since Q
stays between 1.94 and 2.06 at the three corners. With the pin currents
chosen again, the full run gives mean less 3 sigma of 1/Q of 0.413 at tt,
0.408 at slow_cold and 0.432 at fast_hot, and the row is met, with little
margin at slow_cold. stability_mismatch, the step8k residual of every
sample at every corner, stays below 0.0005 mV.

3.6 Bias pin voltage lower than planned
---------------------------------------

The plan's power budget took each bias pin at about 0.75 V. The cascoded
pin stacks sit at 0.28 V on the 500 Hz setting and 0.52 V on the 8 kHz
setting at tt (``bias_char``), because the devices are in weak inversion.
The bench source resistance of 5 V/I therefore takes 6 to 11 % of each
source current, and the same share from IF and IQ, so IQ/IF is not moved.
Power is 0.41 uW at tt on the 8 kHz setting (power8k, schematic).

3.7 Operating point left unsettled at one sample
------------------------------------------------

In the second sizing try below, ac500 at slow_cold gave no figure for
sample 88 of 100: the bandpass had no -3 dB points inside the sweep. Its
log showed that gmin and source stepping had failed, and that ngspice had
taken the operating point from its transient fallback. That fallback stops
after 10 us by default, while the bias pins charge some tens of pF of
mirror gate at about 2 nA, so the pins were left at 0.12 V and 0.28 nA. The
fallback is now given 20 ms (``optran 1 1 1 10u 20m 0`` in the ``init`` of
the sign-off configurations). The same sample then settled at 0.43 V and
2.17 nA on the IF pin and gave Q = 2.13, and the 100-sample run below has
no failed sample. A sample that takes the fallback costs about 45 s more.

3.8 Tail copy error with longer tail stacks
-------------------------------------------

The first sizing try below also doubled the tail unit to six 8.5/9.5 um
devices in series. ``bias_char`` then showed tail_bank copying 3.6 % low at
tt and 7.9 % low at fast_hot on the 500 Hz setting (three devices: 1.3 % and
1.7 %). The error grows with the gate area on the diode node and with
temperature, which points to gate leakage into f_diode and q_diode. It was
not traced further. The F diode node carries more gate area for each nA than
the Q node, so IQ/IF at the tails rose 2.7 % at fast_hot, which took 1/Q
down there, and f0 at 500 Hz fell to 459 Hz at fast_hot. The tail mismatch
is a small part of the spread (section 4.3), so the second try went back to
three devices a unit.

4. Q margin under mismatch on 100 samples
=========================================

The 500 Hz setting carries the highest IQ/IF, so it sets the margin of the
Q loop against its limit cycle at G3/G = 1.618. The design holds mean less
3 sigma of 1/Q at 0.43 or more at every corner on 100 samples, two standard
errors of that statistic above the 0.4 of the row q_margin_mismatch, which
CI checks on 30 samples. The record is made by ``make margin``, which runs
``signoff sim -j 4 --schematic signoff/digsos.toml ac500 --corner
tt,slow_cold,fast_hot --samples 100`` and keeps its log and values in
build/margin/. signoff takes any sample count, so 100 is run as it stands.

4.1 Record
----------

The table gives the mean, sigma and mean less 3 sigma of 1/Q on the
500 Hz setting from the command of ``make margin``, schematic, 100
samples, at the first-cut sizes (section 1.1) and at the final sizes
(section 4.5). The 0.4 and 0.43 bars apply at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - First cut, mean
     - First cut, sigma
     - First cut, mean less 3 sigma
     - Final, mean
     - Final, sigma
     - Final, mean less 3 sigma
   * - tt
     - 0.4945
     - 0.0325
     - 0.397
     - 0.4977
     - 0.0201
     - 0.437
   * - slow_cold
     - 0.4986
     - 0.0361
     - 0.390
     - 0.5065
     - 0.0217
     - 0.441
   * - fast_hot
     - 0.5015
     - 0.0284
     - 0.416
     - 0.5030
     - 0.0177
     - 0.450

At the first-cut sizes the 100-sample run missed even the row's 0.4 at tt
and slow_cold, which the 30-sample CI run had met (section 3.5). At the
final sizes every corner holds 0.43. The standard error of mean less
3 sigma on 100 samples is about 0.24 sigma, or 0.005 here.

4.2 Width term of the kit's mismatch
------------------------------------

The kit varies each device's width by a sigma of 4 nm and its length by
2 nm, whatever its area, besides the threshold and mobility terms that fall
with the square root of area. For a 0.25 um wide device the width term is
1.6 % of current. Whether it is the floor of the OTA NMOS mirrors was
tested with copies of the kit's ngspice models in build/ in which the
mismatch library has chosen terms set to 0, made by
sweeps/mismatch_kit.py, and used through ``PDK_ROOT``. ``make widthterm``
runs ac500 with 100 samples at tt and slow_cold, first with the width term
alone, then with every term but the width term. The table gives sigma of
1/Q from those runs, schematic, beside the full kit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Sizes
     - Mismatch terms
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - first cut
     - all
     - 0.0325
     - 0.0361
     - 0.0284
     - make margin
   * - first cut
     - all but width
     - 0.0289
     - 0.0314
     - 0.0256
     - make widthterm
   * - first cut
     - width alone
     - 0.0036
     - 0.0074
     - not run
     - make widthterm
   * - final
     - all
     - 0.0201
     - 0.0217
     - 0.0177
     - make margin
   * - final
     - all but width
     - 0.0200
     - 0.0218
     - not run
     - make widthterm
   * - final
     - width alone
     - 0.0027
     - 0.0046
     - not run
     - make widthterm

The width term is not the floor. It gave 1.2 % of the variance of 1/Q at tt
and 4 % at slow_cold at the first-cut sizes, and 1.8 % and 4.5 % at the
final sizes. It is larger at slow_cold, where the narrow-width effect of the
ss models is stronger. The threshold term of the NMOS mirror stacks carried
most of the rest, and it falls with area as expected: the OTA part of the
split fell from 0.0260 to 0.0196 when the mirror area was doubled (sections
4.3 and 5). The first-cut runs used kit copies with the same edits, made by
hand before the script existed. A sample draws other random numbers when a
term is set to 0, so the runs with and without a term are compared by their
sigma only.

4.3 Split by device group, first cut
------------------------------------

Before sizing, the spread at the first-cut sizes was split by device group,
with ``python3 spice/cells.py --mismatch GROUP build/qsplit/GROUP``, the
capacitor mismatch switched off as well, and ``signoff sim -j 4 -D
group=GROUP sweeps/qsplit.toml ac500 --corner tt --samples 100``. The table
gives sigma of 1/Q, schematic, at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Mismatch on
     - sigma(1/Q)
     - Share of the sum of variances
   * - OTA NMOS mirrors
     - 0.0236
     - 63 %
   * - bias_ref
     - 0.0119
     - 16 %
   * - OTA PMOS mirrors
     - 0.0110
     - 14 %
   * - tail_bank
     - 0.0077
     - 7 %
   * - OTA input pairs
     - 0.0005
     - 0 %
   * - all (make margin)
     - 0.0325
     -

The sum of the group variances is 83 % of the whole, which is within the
sampling error of six 100-sample runs. Single nominal ``ota_char`` runs at
tt with one mirror's area doubled at constant W/L gave the lag cost: 5.5
degrees at 8 kHz for the NMOS mirrors and 1.2 degrees for the PMOS mirror.
Both return about 0.5e-4 of variance in 1/Q for each degree, so both were
doubled together. Area in the bias chain costs no lag, but widths are held
under the model's 10 um and the W/L of each stack is set by the fast_hot
copy, so bias_ref can only grow by a longer stack.

4.4 Sizing tries
----------------

Two tries were recorded. Each regenerated the netlists with
``python3 spice/cells.py``, chose the pin currents again at tt, and ran
``make margin``, ``ota_char`` at the three corners and ``noise8k`` at
fast_hot, schematic. The table gives the change, sigma and mean less
3 sigma of 1/Q at tt, slow_cold and fast_hot, the gm lag of wide_ota and
wide_ota_q at f0 on the 8 kHz setting at tt, the noise at fast_hot, the
NMOS mirror diode VGS at fast_hot on the 500 Hz setting, and the verdict.

.. list-table::
   :header-rows: 1
   :widths: 5 27 15 15 9 7 8 14

   * - Try
     - Change
     - sigma(1/Q) tt, slow_cold, fast_hot
     - mean less 3 sigma tt, slow_cold, fast_hot
     - Lag at 8 kHz
     - Noise
     - Diode VGS
     - Result
   * - 0
     - first cut, for reference
     - 0.0325, 0.0361, 0.0284
     - 0.397, 0.390, 0.416
     - 7.2 and 7.8 degrees
     - 139.7 uVrms
     - 2.49 and 2.46 U_T
     - misses 0.4 at tt and slow_cold
   * - 1
     - NMOS mirror units of ten 0.35/10 um, PMOS mirror units of two
       2/10 um, bias_ref stacks of twenty-four, tail units of six
       8.5/9.5 um (each area twice)
     - 0.0200, 0.0216, 0.0182
     - 0.442, 0.452, 0.439
     - 14.1 and 16.8 degrees
     - 131.7 uVrms
     - 2.85 and 2.79 U_T
     - met, rejected for the tail copy error of section 3.8 (f0 459 Hz at
       fast_hot)
   * - 2
     - as try 1, with tail units of three 8.5/9.5 um
     - 0.0201, 0.0217, 0.0177
     - 0.437, 0.441, 0.450
     - 14.1 and 16.8 degrees
     - 131.2 uVrms
     - 2.91 and 2.82 U_T
     - met, kept

Try 2 meets 0.43 at every corner, and its smallest figure (0.437 at tt) is
within one standard error of try 1's (0.439 at fast_hot), so halving the
tail area cost no margin that 100 samples resolve. The cost of both tries
is gm lag: 14.1 and 16.8 degrees at 8 kHz and 3.9 and 4.0 degrees at
500 Hz, more than twice the plan's 6 degrees. The pin currents chosen at tt
absorb it, and IQ/IF at the pins on the 8 kHz setting falls to 1.04. Q at
8 kHz spreads from 1.89 to 2.10 over the three corners and from 1.80 to
2.25 over the crossings (section 6), against 1.94 to 2.06 at the first cut.
The noise fell, since the mirror flicker fell with area.

4.5 Final sizes and pin currents
--------------------------------

The final sizes, as held in spice/cells.py, are listed below. Each unit is
a series stack of equal devices.

.. list-table::
   :header-rows: 1
   :widths: 24 22 14 40

   * - Device
     - Unit
     - Units
     - Notes
   * - OTA input pair
     - one 8/4 um PMOS
     - 2 and 3
     - unchanged, well on the tail
   * - OTA NMOS mirrors
     - ten 0.35/10 um NMOS
     - 2 and 3
     - W/L 1/286 a unit, 35 um² (first cut seven 0.25/10 um)
   * - OTA PMOS mirror
     - two 2/10 um PMOS
     - 2 and 3
     - W/L 1/10 a unit, 40 um² (first cut two 1.4/7 um)
   * - bias_ref bottom
     - twenty-four 6/10 um (IF) and 9/10 um (IQ) NMOS
     - 1
     - W/L 1/40 and 1/26.7, 1440 and 2160 um² (first cut twelve)
   * - bias_ref cascodes
     - four 1/10 um (IF) and 1.5/10 um (IQ) NMOS
     - 1
     - unchanged
   * - tail_bank
     - three 8.5/9.5 um PMOS
     - 2 (IF diode, tail1, tail2) and 3 (IQ diode, tailq)
     - unchanged

The units column gives wide_ota and wide_ota_q for the OTA rows. The pin
currents were chosen again at tt, 1.2 V and 27 C, with ac500, ac2k and
ac8k. They are the bench source currents in benches/settings.spice. The
figures below are from the run of section 7, schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - Setting
     - IF
     - IQ
     - IQ/IF at the pins
     - f0 at tt
     - Q at tt
   * - 500 Hz
     - 2.37 nA
     - 3.268 nA
     - 1.384
     - 502.2 Hz
     - 1.997
   * - 2 kHz
     - 9.62 nA
     - 12.2 nA
     - 1.275
     - 2009 Hz
     - 1.999
   * - 8 kHz
     - 40.7 nA
     - 41.76 nA
     - 1.039
     - 8047 Hz
     - 1.995

5. Split of the Q spread at the final sizes
===========================================

``make qsplit`` runs ac500 with 30 samples at tt twice, first with
mismatch on the three OTAs only, then on the bias chain (bias_ref and
tail_bank) only. spice/cells.py writes the netlists of each case into
build/qsplit/ with ``mm_ok=0`` on every device outside it, node_cap gets
``mm_ok=0`` too, and sweeps/qsplit.toml reads them in place of the
committed netlists. The table gives sigma of 1/Q, schematic, beside the
first-cut figures, which are the groups of section 4.3 added in variance.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Mismatch on
     - Final, 30 samples
     - First cut, 100 samples each group
     - Run
   * - OTAs (pairs, NMOS and PMOS mirrors)
     - 0.0196
     - 0.0260
     - make qsplit (final)
   * - bias chain (bias_ref, tail_bank)
     - 0.0106
     - 0.0142
     - make qsplit (final)
   * - all
     - 0.0201 (100 samples)
     - 0.0325
     - make margin

The OTAs still carry about three quarters of the variance. The sigma of a
30-sample figure is known to about 13 %, so the two parts add up to the
whole within that.

6. Crossings
============

The corners of the sign-off tie low supply to cold and slow process, and
high capacitance to cold, so they leave out the crossings that the
specification's ranges allow. sweeps/crossings.toml includes the sign-off
configuration and adds the four crossings below. signoff accepts the
include, so the crossings use every bench and row of the sign-off as they
stand.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 24

   * - Crossing
     - Process
     - VDD
     - Temp
     - res, cap, hbt
   * - ss_hot_low
     - ss
     - 1.08 V
     - 70 C
     - wcs, wcs, wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs, wcs, bcs
   * - ss_cold_low
     - ss
     - 1.08 V
     - 0 C
     - wcs, bcs, wcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs, bcs, bcs

``make crossings`` runs ``signoff sim -j 4 --schematic
sweeps/crossings.toml ac500 ac8k ota_char bias_char --corner
ss_hot_low,ff_hot_low,ss_cold_low,ff_cold_high --samples 0`` and keeps the
log and run folders in build/crossings/. The table gives its figures at the
final sizes, schematic, no mismatch. Lag is that of wide_ota and
wide_ota_q at f0, the diode VGS that of the NMOS mirrors on the 500 Hz
setting, and the sink margin that of the IF cascode on the 8 kHz setting.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure (bench)
     - ss_hot_low
     - ff_hot_low
     - ss_cold_low
     - ff_cold_high
   * - f0 at 500 Hz (ac500)
     - 402.3 Hz
     - 392.0 Hz
     - 603.3 Hz
     - 589.3 Hz
   * - Q at 500 Hz (ac500)
     - 1.934
     - 1.921
     - 2.047
     - 2.062
   * - f0 at 8 kHz (ac8k)
     - 6457 Hz
     - 6327 Hz
     - 9521 Hz
     - 9543 Hz
   * - Q at 8 kHz (ac8k)
     - 1.802
     - 1.806
     - 2.210
     - 2.255
   * - Lag at 8 kHz (ota_char)
     - 13.5 and 16.1 degrees
     - 13.5 and 16.0 degrees
     - 14.3 and 17.0 degrees
     - 14.6 and 17.3 degrees
   * - Diode VGS (ota_char)
     - 6.06 and 5.95 U_T
     - 2.88 and 2.80 U_T
     - 10.15 and 10.04 U_T
     - 6.01 and 5.92 U_T
   * - Pair \|VGS\| at 8 kHz (ota_char)
     - 242 and 229 mV
     - 146 and 133 mV
     - 313 and 303 mV
     - 219 and 208 mV
   * - Built-in offset at 500 Hz (ota_char)
     - 0.39 and 0.40 mV
     - 0.29 and 0.29 mV
     - 0.21 and 0.21 mV
     - 0.34 and 0.34 mV
   * - IQ/IF at the tails, 500 Hz (bias_char)
     - 1.389
     - 1.415
     - 1.387
     - 1.401
   * - Tail VSD, tail held at 0.95 V (bias_char)
     - 4.4 U_T
     - 4.4 U_T
     - 5.5 U_T
     - 15.7 U_T
   * - Sink margin at 8 kHz (bias_char)
     - 354 mV
     - 509 mV
     - 293 mV
     - 686 mV

Every row that these benches carry holds at the four crossings: f0 moves
from -21.6 % to +20.7 % at 500 Hz and from -20.9 % to +19.3 % at 8 kHz,
inside the specification's 30 %, and Q stays between 1.80 and 2.26. Every
budget of the plan's section 4 that these benches show holds as well. No
block stopped working, so no case was added as a row. The f0 spread is that
of U_T and the capacitor corner, as in any current-set gm-C filter. Q at 8
kHz moves more than at 500 Hz because the gm lag, which takes about 0.45 off
1/Q there, rises when cold. The 1.08 V hot crossings leave the tails 4.4 U_T
of headroom in bias_char, where the tail is held at 0.95 V.

7. Project rows added with the final sizes
==========================================

Two rows were added to the sign-off for findings F3 and F4 of the design
review (section 4 of the review record).
stability_mismatch_500 holds the bandpass residual of step500 at 1 mV or
less for every one of 30 samples at every corner. step500 is step8k scaled
by 16 in time to the 500 Hz setting: BP and LP start 0.4 V apart by
``.ic``, then +20 mV at 32 ms and -100 mV at 64 ms with 160 us edges, and
the residual is the peak-to-peak of BP - LP over the last 8 ms before each
next event. q_mismatch_8k holds Q at 8 kHz between 1.5 and 2.7 at mean
plus and minus 3 sigma of 30 samples at every corner. The table gives both
per corner, with q_margin_mismatch on its 30 CI samples, from ``signoff sim
-j 4 --schematic signoff/digsos.toml ac500 ac2k ac8k thd2k tone8k noise8k
offset500 power8k step8k step500 startup``, schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (limit)
     - tt
     - slow_cold
     - fast_hot
   * - stability_mismatch_500, largest residual (at most 1 mV)
     - 0.0071 mV
     - 0.0051 mV
     - 0.0142 mV
   * - q_mismatch_8k, mean less and plus 3 sigma (1.5 to 2.7)
     - 1.906 to 2.078
     - 1.800 to 1.966
     - 2.007 to 2.176
   * - q_margin_mismatch, mean less 3 sigma (at least 0.4)
     - 0.439
     - 0.443
     - 0.449

Every other row of the sign-off configuration was met in the same run at
its own corners. The worst figures were f0 479.2 Hz and 7516 Hz at
fast_hot, Q 1.885 to 2.094 at 8 kHz, THD -72.8 dBc, noise 131.2 uVrms at
fast_hot, offset -4.9 to 6.3 mV at 3 sigma, power 0.388 uW, bandpass gain
1.913 at tt and 1.820 at slow_cold, the step8k residual 0.0005 mV and
start-up 4.15 ms. A step500 run takes about 37 s of one core for each
sample at the final sizes, so its 90 sampled runs add about 15 minutes on
four cores, and the whole command above took 32 minutes on four cores.

8. Drawn core
=============

The five leaf blocks are drawn by ``layout/draw_core.py``, now one file a
cell (section 15.1), from the kit's PCells (nmos, pmos, cmim, ptap1, ntap1 and via_stack), with every placement
and wire at explicit coordinates. The script reads its sizes from the
tables of ``spice/cells.py``, which also types out the schematics, so a
size change moves both views together. ``make layout`` writes
``build/layout/CELL.gds``. The GDS is never committed.

8.1 Floorplans and matching
---------------------------

The arrangement of each cell is summarised below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Arrangement
   * - wide_ota, wide_ota_q
     - Rows from the bottom: VSS rail with substrate ties, pull mirror (da),
       Metal2 channel, input pair in its own NWell on tail, channel, push
       mirror (db), VSS rail, channel, PMOS mirror (pm), VDD rail with well
       ties. The pair and every mirror are common-centroid in one row with a
       dummy at each end: ABBA for two units a side and ABB.AAB over seven
       slots for three, both exact in x. In each mirror the A units are the
       diode and the B units the output. Each series stack is folded into a
       column, one device a row, under one gate poly sheet with a single
       contact, so there is no gate strap along the stack.
   * - bias_ref
     - Each bottom stack is folded into two rows, and the rows are mirrored
       about the middle of the array (F in, F out, Q in, Q out, then the
       same in reverse), so the input and output halves of both pin mirrors
       share one centroid. A dummy row of the F width lies above and below
       the array. The four cascode rows sit on top and are not
       common-centroid, because cascode mismatch barely moves the copied
       current. A ptap1 strip on vss runs in every channel between rows.
       bias_ref was drawn again with the trim DAC, whose rows section 12.1
       describes.
   * - tail_bank
     - One row of unit columns at one pitch, each unit a column of its
       series devices, with a dummy column at each end: t2, t1, F diode,
       Q tail, Q diode, two split columns, Q diode, Q tail, F diode, t1,
       t2. The third Q diode unit and the third Q tail unit share the two
       middle columns slot by slot. The F diode and both integrator tails
       are exactly centred, and the Q diode and Q tail lie 1/18 of a column
       pitch either side of the centre. Well ties sit in every column gap
       and on both rails.
   * - node_cap
     - Eight 28.82 um cmim units in two rows (DSSD over SDDS), bottom plates
       strapped on Metal4 to VDD below and VSS above, top plates joined on
       TopMetal2 through one TopVia2 array a unit. Three ptap1 ties tie the
       substrate to VSS.

8.2 Sign-off of the drawn cells
-------------------------------

signoff/core.toml judges the five cells alone, at the three corners of the
sign-off. ``signoff run signoff/core.toml`` found no DRC violation in the
kit's KLayout deck and an LVS match for every cell. Its figures, from the
extracted netlists, are given below. Wiring is the capacitance that Magic
extracts beyond the devices.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 14 30

   * - Cell
     - Size
     - Area
     - Wiring
     - Devices matched
   * - wide_ota
     - 71.3 x 44.2 um
     - 3151 um²
     - 138 fF
     - 92
   * - wide_ota_q
     - 105.7 x 44.2 um
     - 4673 um²
     - 218 fF
     - 138
   * - bias_ref, before the trim
     - 139.2 x 119.8 um
     - 16683 um²
     - 995 fF
     - 112
   * - bias_ref, with the trim
     - 231.6 x 330.3 um
     - 76488 um²
     - 3763 fF
     - 484
   * - tail_bank
     - 161.8 x 46.1 um
     - 7450 um²
     - 428 fF
     - 36
   * - node_cap
     - 142.0 x 82.0 um
     - 11644 um²
     - 132 fF
     - 8

Each cell has one row of its own in the core configuration, on the
extracted netlist with its bias chain. The table gives the range over the
three corners.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Row
     - Figure (bench)
     - Limit
     - Extracted, three corners
   * - node_cap_value
     - node capacitance, both rails at AC ground (cap_char)
     - 8.8 to 11.6 pF
     - 9.06 to 11.05 pF
   * - wide_ota_gm
     - gm at the 8 kHz setting (ota_char)
     - 387 to 719 nS
     - 481 to 611 nS
   * - wide_ota_offset
     - built-in offset as a follower, 500 Hz setting (ota_char)
     - within 1 mV
     - 0.22 to 0.81 mV
   * - wide_ota_q_offset
     - the same for wide_ota_q (ota_char)
     - within 1 mV
     - 0.22 to 0.84 mV
   * - wide_ota_q_density
     - gm per tail current of wide_ota_q over wide_ota's, 8 kHz (ota_char)
     - 0.98 to 1.02
     - 1.005 to 1.008
   * - bias_ref_ratio
     - IQ/IF error of the pin mirrors alone, 500 Hz (bias_char)
     - 0.97 to 1.03
     - 1.000 to 1.012
   * - tail_bank_ratio
     - IQ/IF error of the tail mirrors alone, 500 Hz (bias_char)
     - 0.97 to 1.03
     - 1.001 to 1.007

The gm window is the specification's f0 window on 11 pF of node
capacitance, and the offset limit is the plan's budget for built-in offset.

8.3 Layout rules measured by the project
----------------------------------------

``layout/rules.py`` measures two of the kit's rules on every drawn cell,
from the cells that sign-off extracted. LU.b is the greatest distance from
any point of an N+ area outside a well to a substrate tie (Activ with pSD
outside a well), sampled on a 0.1 um grid, so the figure is exact to
0.07 um. The wide-line rules take the parts of a metal wider than the
rule's width and report the least space beside them over a parallel run
longer than the rule's run. A rule with no such space within four times
its limit prints that search distance. The core configuration runs it as a
command bench. The worst figures over the five cells are given below.

.. list-table::
   :header-rows: 1
   :widths: 44 20 20

   * - Rule
     - Limit
     - Worst, all cells
   * - LU.b, N+ to substrate tie
     - at most 20 um
     - 8.78 um, no violation
   * - Metal1 beside a line wider than 0.3 um, run above 1 um
     - at least 0.22 um
     - 0.52 um
   * - Metal2 to Metal5 beside a line wider than 0.39 um, run above 1 um
     - at least 0.24 um
     - 0.90 um
   * - Metal1 to Metal5, width and run above 10 um
     - at least 0.6 um
     - none within 2.4 um
   * - TopMetal2 beside a line wider than 5 um, run above 50 um
     - at least 5 um
     - no such line

8.4 Planted layout fault
------------------------

tests/faults/cap_contact.patch leaves out the TopVia2 array of one
capacitor unit in node_cap, so that unit's top plate floats. The fault
entry of the core configuration rebuilds the layout with the patch applied
to a copy and must fail LVS. It does: LVS of node_cap then finds three
capacitor groups in the layout against two in the schematic and an
unmatched top-plate net.

8.5 Substrate of node_cap left untied
-------------------------------------

The first node_cap had no substrate tie, so its extracted netlist carried
an untied substrate node with 31 fF from the out bus and about 110 fF from
the bottom plates. Three ptap1 ties on VSS under the upper rail now tie it,
and that capacitance goes to VSS. tail_bank has no VSS port, so its
extracted netlist keeps an untied substrate node of 24 fF, mostly under the
Metal3 buses.

8.6 Metal1 area at the inner contacts of a stack
------------------------------------------------

The first trial stack, three 0.25/10 um NMOS placed so that their end
contact regions coincide and share one diffusion, matched its schematic in
LVS but failed M1.d (Metal1 area at least 0.09 um²). Each inner contact
keeps only the PCell's 0.16 by 0.26 um of Metal1. In bias_ref and tail_bank
every inner contact of a narrow stack now gets a Metal1 patch, and in the
OTAs the links between folded devices cover them.

9. Sign-off on the extracted netlists
=====================================

Every library cell of signoff/digsos.toml has its layout key, so each row
there simulates the netlists that Magic extracted from the drawn cells,
with their wiring capacitance. Until the macros of section 15 were drawn,
follower_integrator and digsos were not, and the wiring between blocks
kept its estimated loads (cparasitic in spice/digsos.spice). Every
extracted figure of sections 9 to 14 carries that estimate. Since
section 15 the section benches simulate the extracted digsos.

9.1 Pin currents
----------------

At tt, 1.2 V and 27 C the extracted section gave f0 of 499.7 Hz, 1993 Hz
and 7963 Hz and Q of 2.020, 2.030 and 2.031 on the three settings (ac500,
ac2k and ac8k), against 502.2 Hz, 2009 Hz, 8047 Hz and 1.997, 1.999, 1.995
on the schematic. Both stay within 2 % in f0 and 5 % in Q of nominal, so
the pin currents of section 4.5 were kept. With the trim in bias_ref they
were chosen again (section 12.5).

9.2 Rows
--------

The table gives every row of the sign-off configuration from one
``signoff run signoff/digsos.toml`` on the extracted netlists, at each
row's own corners and samples. The run took 24 minutes on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18 18

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - f0_500
     - 350 to 650 Hz
     - 499.7 Hz
     - 501.2 Hz
     - 474.8 Hz
   * - f0_8k
     - 5.6 to 10.4 kHz
     - 7963 Hz
     - 7984 Hz
     - 7436 Hz
   * - q_500
     - 1.5 to 2.7
     - 2.020
     - 1.984
     - 2.021
   * - q_8k
     - 1.5 to 2.7
     - 2.031
     - 1.918
     - 2.135
   * - thd_lp
     - at most -40 dBc
     - -74.2 dBc
     - -72.6 dBc
     - -74.5 dBc
   * - noise_lp
     - at most 150 uVrms
     - 114.0 uVrms
     - 101.2 uVrms
     - 131.8 uVrms
   * - offset_lp (30 samples)
     - within 15 mV at 3 sigma
     - -4.0 to 5.1 mV
     - not a corner of the row
     - not a corner of the row
   * - power
     - at most 1 uW
     - 0.388 uW
     - not a corner of the row
     - not a corner of the row
   * - function_tt, function
     - 1.8 to 2.2, 1.0 to 2.7
     - 1.931
     - 1.837
     - 1.893
   * - q_mismatch (30 samples)
     - 1.5 to 2.7 at 3 sigma
     - 1.74 to 2.35
     - not a corner of the row
     - not a corner of the row
   * - stability
     - at most 1 mV
     - 0.0003 mV
     - 0.0001 mV
     - 0.0003 mV
   * - startup
     - at most 20 ms
     - 3.03 ms
     - 2.29 ms
     - 4.27 ms
   * - q_margin_mismatch (30 samples)
     - 1/Q at least 0.4 at 3 sigma
     - 0.418
     - 0.420
     - 0.428
   * - stability_mismatch (30 samples)
     - at most 1 mV, every sample
     - 0.0003 mV
     - 0.0002 mV
     - 0.0005 mV
   * - stability_mismatch_500 (30 samples)
     - at most 1 mV, every sample
     - 0.0087 mV
     - 0.0065 mV
     - 0.0089 mV
   * - q_mismatch_8k (30 samples)
     - 1.5 to 2.7 at 3 sigma
     - 1.93 to 2.14
     - 1.82 to 2.03
     - 2.03 to 2.25

model_f0 was not measured, because the model is not built yet. It stands in
signoff/pending. The stretch row dynamic_range is not measured for the same
reason. The planted fault otaq_swapped (the Q amplifier's inputs swapped)
was caught by q_8k. signoff noted that one operating point of ac500 and
the first of startup converged only through the transient fallback, which
section 3.7 covers.

9.3 Q margin and crossings on the extracted netlists
----------------------------------------------------

The 100-sample margin run was repeated on the extracted netlists with
``make margin VIEW=`` (the same command without ``--schematic``). Sigma of
1/Q was 0.0196, 0.0217 and 0.0179 and mean less 3 sigma 0.434, 0.437 and
0.440 at tt, slow_cold and fast_hot, so the 0.43 of section 4 holds after
extraction. The 30-sample CI figure is lower (0.418 at tt) because the
extracted netlist orders its devices differently, so each seed draws other
numbers. Its standard error is about 0.01.

The crossings of section 6 were run again on the extracted netlists with
``make crossings VIEW=``. The table gives f0 and Q from ac500 and ac8k, no
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_low
     - ff_cold_high
   * - f0 at 500 Hz
     - 399.7 Hz
     - 391.1 Hz
     - 598.4 Hz
     - 588.2 Hz
   * - Q at 500 Hz
     - 1.954
     - 1.950
     - 2.076
     - 2.092
   * - f0 at 8 kHz
     - 6396 Hz
     - 6275 Hz
     - 9409 Hz
     - 9440 Hz
   * - Q at 8 kHz
     - 1.832
     - 1.836
     - 2.255
     - 2.300

Every f0 and Q row holds at the four crossings after extraction, with f0
from -21.8 % to +19.7 % of nominal.

10. Model
=========

10.1 Model and its bench
------------------------

Each OTA is represented by the Verilog-A module in ``model/ota.va``:
I_out = I_max·tanh((v+ − v− − V_os)/V_L) through one pole, less
g_o·(v_out − V_cm), with white and flicker input noise. ``make model``
compiles it with OpenVAF into ``build/model/ota.osdi``, which the sign-off
configuration loads. The command bench ``model`` (``measure/model.py``)
runs at each corner on the extracted cells. For each setting it simulates
wide_ota and wide_ota_q on bias_ref and tail_bank (``model/char.sp``), fits
I_max, V_L and V_os to the DC transfer from −250 to +250 mV, reads the gm
lag at the section's f0 and turns it into the pole, takes g_o from the
held output, fits the follower's input noise from 1 Hz to the setting's f0
as white plus 1/f, and measures node_cap by AC. The model section
(``model/section.sp``) has the transistor section's 10 kOhm source, 1 pF
loads and wire estimates. The transistor section is simulated in the same
run (``model/transistor.sp``), so both sides of every comparison come from
one corner and one netlist.

The DC sweep first ran from −400 to +400 mV. At slow_cold the 2 kHz
characterisation then took over five minutes, because seven sweep points
failed to converge and fell back to the 20 ms transient operating point.
From −250 to +250 mV every point converges directly, and tanh has reached
99.9 % of I_max at the ends, so the fit is unchanged to 0.1 %.

10.2 Model against the transistors
----------------------------------

The figures below come from the model bench at each corner, as run by
``signoff run signoff/digsos.toml``, and from ``make modelcrossings`` at the two crossings that
move f0 most, all on the extracted cells.

==============  =============  =============  ==========  ==========  ========
Corner          f0 error 500   f0 error 8k    Q error     Model Q     DR
==============  =============  =============  ==========  ==========  ========
tt              +2.50 %        +1.45 %        +4.49 %     2.11/2.12   58.9 dB
slow_cold       +2.25 %        +1.45 %        +3.89 %     2.06/1.99   59.0 dB
fast_hot        +2.42 %        +1.53 %        +6.07 %     2.14/2.25   57.8 dB
ss_cold_low     +2.65 %        +1.35 %        +4.92 %     2.18/2.37   60.6 dB
ff_hot_low      +2.04 %        +1.59 %        +5.16 %     2.05/1.91   55.7 dB
==============  =============  =============  ==========  ==========  ========

Q error is the larger of the two settings, model Q is given at 500 Hz and
8 kHz, and DR is the dynamic range at the 2 kHz setting. The model runs
1.4 to 2.7 % high in f0 and 3.9 to 6.1 % high in Q everywhere, so the
model tracks the corners and crossings with a nearly fixed offset. The
model leaves out the OTAs' own terminal capacitance on the two nodes and
the frequency dependence of the mirror lag beyond one pole, and either is
a likely cause of that offset; neither has been isolated by a run.

The THD curve at 2 kHz rises 40 dB a decade, as a tanh's third harmonic
does, and reaches −40 dBc at 164 mV peak at tt (148 mV at slow_cold, 167 mV
at fast_hot, 116 mV at ff_hot_low, 202 mV at ss_cold_low). The lowpass
noise of the model at 2 kHz is 118 to 152 uVrms, so the dynamic range is
55.7 dB at worst, above the specification's stretch figure of 45 dB. The
whole curve is ``thd_curve.dat`` in each corner's run folder, and the
datasheet plots the one at tt.

10.3 Planted tail-ratio fault
-----------------------------

The fault ``tail_ratio`` types the drain of the third Q tail unit as
tail_q instead of tailq in the tail bank's table, so the typed-out netlist
and the drawing both leave that unit's drain on a net of its own. LVS still
matches and DRC is clean (``signoff run signoff/core.toml --only drc,lvs``
on a patched copy). On the extracted netlists at tt, with no mismatch, it
moves these transistor figures (``signoff sim`` of ac500, ac8k and
ota_char):

==================  ========  ========  =======
Figure              Clean     Fault     Ratio
==================  ========  ========  =======
itailq at 500 Hz    3.033 nA  2.021 nA  0.666
gmq at 500 Hz       48.87 nS  32.51 nS  0.665
gmq at 8 kHz        590.5 nS  395.7 nS  0.670
Q at 500 Hz         2.020     1.043     0.52
Q at 8 kHz          2.031     1.167     0.57
f0 at 500 Hz        499.7 Hz  502.3 Hz  1.005
f0 at 8 kHz         7963 Hz   8157 Hz   1.024
==================  ========  ========  =======

The transistor rows q_500 and q_8k fail with it, and f0 stays inside its
rows. In the sign-off the fault is held to the model row model_q_500,
which it fails because the model's I_max for wide_ota_q is fitted from the
faulty tail (2.01 to 2.04 nA against 3.06 nA at 500 Hz). The model's Q at
500 Hz falls to 1.04 to 1.05 over the three corners, and its Q error
against the faulty transistor section stays within 2 %, so the model
follows the circuit.

10.4 THD against amplitude
--------------------------

The whole lowpass THD curve of the model at the 2 kHz setting, 400 Hz tone,
is given below at tt (model bench of ``signoff run``) and at the two
crossings (``make modelcrossings``). Amplitudes are peak values at the
source. Above about 300 mV the curve flattens near −20 dBc, where the
model's OTAs run at their I_max limit. At 25.1 mV peak, the 50 mVpp of the
thd2k row, the model gives −74.8 dBc at tt against −74.2 dBc for the
extracted transistor section (thd2k in ``signoff run``).

===========  ===========  ===========  ===========
Amplitude    tt           ss_cold_low  ff_hot_low
===========  ===========  ===========  ===========
10.0 mV      -90.8 dBc    -95.2 dBc    -83.7 dBc
12.6 mV      -86.8 dBc    -91.2 dBc    -79.7 dBc
15.8 mV      -82.8 dBc    -87.2 dBc    -75.8 dBc
20.0 mV      -78.7 dBc    -83.1 dBc    -71.7 dBc
25.1 mV      -74.8 dBc    -79.2 dBc    -67.7 dBc
31.6 mV      -70.7 dBc    -75.1 dBc    -63.7 dBc
39.8 mV      -66.7 dBc    -71.1 dBc    -59.6 dBc
50.1 mV      -62.6 dBc    -67.0 dBc    -55.5 dBc
63.1 mV      -58.5 dBc    -62.9 dBc    -51.4 dBc
79.4 mV      -54.3 dBc    -58.8 dBc    -47.2 dBc
100.0 mV     -50.0 dBc    -54.5 dBc    -42.9 dBc
126.0 mV     -45.5 dBc    -50.1 dBc    -38.3 dBc
158.0 mV     -40.8 dBc    -45.5 dBc    -33.7 dBc
200.0 mV     -35.4 dBc    -40.3 dBc    -28.8 dBc
251.0 mV     -29.5 dBc    -34.6 dBc    -24.5 dBc
316.0 mV     -23.3 dBc    -27.6 dBc    -22.9 dBc
398.0 mV     -20.0 dBc    -20.7 dBc    -20.8 dBc
501.0 mV     -19.8 dBc    -19.8 dBc    -22.4 dBc
===========  ===========  ===========  ===========

10.5 Open bias pins
-------------------

``make pins`` runs the section on the 500 Hz setting with IQ or IF left
open (a 1 aA source) at the three corners, extracted, no mismatch. With IQ
open Q falls to 0.53 to 0.57 while LP still follows IN. With IF open no
signal passes (lowpass gain at 1 Hz below 0.0006) and the outputs rest
where leakage puts them. The datasheet gives the figures.

11. Repairs after the review of the built section
=================================================

The review of the built section (DIGSOS plan: design review, section 6)
found four faults on the section as signed off. Every figure in this
section comes from the extracted netlists of the drawn cells with bias_ref
in its trimmed form (section 12) and the pin currents of section 12.5,
unless a figure is marked otherwise.

11.1 Model terminal capacitances
--------------------------------

The model section ran 2.3 to 2.7 % high in f0 and 3.9 to 6.1 % high in Q
at every corner and crossing (section 10.2). It carried each node
capacitor and the section's loads but none of the OTAs' own terminal
capacitance. model/char.sp now drives each input of wide_ota and
wide_ota_q alone by AC, with the other input and the output held at the
bias of the gm runs, and records the current into the driven input and
into the held one. The output-conductance run gives the output
capacitance the same way. Im(Y)/(2πf) is flat within 0.3 % from f0/3 to
3·f0 on every setting, so each figure below is a plain capacitance. The
table gives them at tt on the 500 Hz setting (model bench, extracted).

==============================  ========  ==========
Capacitance                     wide_ota  wide_ota_q
==============================  ========  ==========
inp, own                        85.7 fF   128.7 fF
inn, own                        85.4 fF   131.3 fF
between inp and inn             78.0 fF   118.1 fF
each input to ground            7.6 fF    11.9 fF
output                          24.8 fF   44.0 fF
==============================  ========  ==========

Most of each input's capacitance lies between the two inputs. Both gates
couple to the channel and the well, which sit on the tail node, and the
tail mirror leaves that node floating at AC. BP carries int1's inverting
input, the non-inverting inputs of int2 and OTAQ and the outputs of int1
and OTAQ, about 370 fF in all, and LP about 240 fF. Against 11.06 pF of
node capacitor, load and wire estimate that is 3.3 % and 2.2 %, which
accounts for the offset. The figures rise by about 10 % toward the 8 kHz
setting and move by 3 to 5 % over the corners.

model/ota.va gains cin from each input to ground, cdiff between the inputs
and cout at the output. measure/model.py fits each at every corner and
setting as the mean of B/(2πf) from f0/3 to 3·f0, and refuses a run whose
susceptance departs more than 5 % from a capacitance. Three tries were made
at tt with bias_ref as signed off (``signoff sim signoff/digsos.toml model
--corner tt``), each adding to the one before.

=====  ==============================================  ===========  ===========  ==========  ==========
Try    Change                                          f0, 500 Hz   f0, 8 kHz    Q, 500 Hz   Q, 8 kHz
=====  ==============================================  ===========  ===========  ==========  ==========
none   model as signed off                             +2.50 %      +1.45 %      +4.49 %     +4.39 %
1      each input's own capacitance, to ground         +0.17 %      −0.78 %      +2.62 %     +1.21 %
2      and the output capacitance                      −0.23 %      −1.15 %      +1.92 %     +0.41 %
3      input capacitance split, cdiff between inputs   −0.19 %      −1.09 %      +0.51 %     +0.34 %
=====  ==============================================  ===========  ===========  ==========  ==========

Try 3 is kept because it puts the capacitance where the circuit has it.
Try 1 placed the whole 86 fF of each input to ground, which loads int1's
inverting input and OTAQ's inputs as if they did not move together, and
left 2.6 % of Q error. The −0.9 to −1.3 % of f0 left on the 8 kHz setting
does not come from the capacitances, which are flat there. The one pole of
the lag model is the likely remainder, but it has not been isolated.

model_q_error is tightened from ±10 % to ±5 %, and model_f0_fit holds the
model bench's f0 error within ±2 % beside the locked model_f0 (±5 %). The
model bench at the three corners and ``make modelcrossings`` give the
figures below, each the larger error of the two settings.

============  ========  ========
Corner        f0 error  Q error
============  ========  ========
tt            −1.09 %   +0.36 %
slow_cold     −0.90 %   +0.50 %
fast_hot      −1.27 %   +1.39 %
ss_cold_low   −1.32 %   +0.20 %
ff_hot_low    −0.86 %   +1.44 %
============  ========  ========

11.2 Q over the tuning range
----------------------------

``make qtrack`` runs the section at nine f0 values from 500 Hz to 8 kHz in
half octaves at tt, slow_cold and fast_hot, with no mismatch. IF is
interpolated in log-log between the three settings, and IQ is IF times one
setting's ratio at the bench sources (1.379, 1.268 and 1.026 for the
500 Hz, 2 kHz and 8 kHz settings). At each IF the IQ/IF for Q = 2 is found
by straight lines in 1/Q through the nearest runs, and each point was run
again at the ratio found and lies within 0.2 % of Q = 2. The record is
doc/qtrack.toml, which the target writes. The table gives the IQ/IF at
the pins for Q = 2 at every second IF of the sweep. The same IF gives a
lower f0 at fast_hot (480 Hz to 7353 Hz over the sweep).

=========  ========  ======  =========  ========
IF source  f0 at tt  tt      slow_cold  fast_hot
=========  ========  ======  =========  ========
2.402 nA   500 Hz    1.378   1.388      1.377
4.849 nA   1002 Hz   1.334   1.347      1.327
9.787 nA   2000 Hz   1.266   1.283      1.255
20.14 nA   4033 Hz   1.166   1.187      1.150
41.43 nA   7993 Hz   1.030   1.058      1.009
=========  ========  ======  =========  ========

The lag of the OTA mirrors grows with their current, so a ratio held from
one setting raises Q as f0 rises. Q reaches the large-signal limit of 2.62
at the f0 below, and the ratio of the 8 kHz setting never reaches it.

================  =======  =========  ========
Ratio held        tt       slow_cold  fast_hot
================  =======  =========  ========
500 Hz setting    2012 Hz  2291 Hz    1717 Hz
2 kHz setting     4207 Hz  4774 Hz    3565 Hz
8 kHz setting     none     none       none
================  =======  =========  ========

11.3 Supply rejection
---------------------

The psrr bench drives VDD with 1 V of AC and reads LP and BP − LP from
10 Hz to 1 MHz on the 8 kHz and 500 Hz settings. It is listed in
signoff/digsos.toml, but ``signoff run`` leaves it out because no row
reads it, so ``signoff sim signoff/digsos.toml psrr --corner
tt,slow_cold,fast_hot`` runs it at the three corners. The trim
lines that are high at the reset code ride on VDD too, because their
register shares the supply. Near f0 the supply reaches LP at about unity
gain (+0.9 to +1.4 dB at 8 kHz, +0.4 to +0.5 dB at 500 Hz) and falls 20 dB
a decade below it. Above f0 it stays near −7 dB up to 1 MHz, because half
of each node capacitor returns to VDD and the two halves divide the
ripple. BP − LP rejects the supply above f0, where both nodes move
together (−41 dB at 100 kHz on the 8 kHz setting). The ripple bound of the
datasheet is the lowest noise8k figure (101.3 uVrms at slow_cold) over the
largest LP supply gain at that corner (1.12).

The figures, gain from VDD in dB (extracted, no mismatch):

=================  =======  ======  =====  ====  =======
Setting, corner    Output   100 Hz  1 kHz  f0    100 kHz
=================  =======  ======  =====  ====  =======
8 kHz, tt          LP       −45.1   −25.2  +1.2  −6.9
8 kHz, tt          BP − LP  −45.0   −25.0  −1.0  −41.2
8 kHz, slow_cold   LP       −44.9   −25.2  +0.9  −6.8
8 kHz, slow_cold   BP − LP  −44.9   −24.9  −1.4  −40.0
8 kHz, fast_hot    LP       −44.5   −24.6  +1.4  −7.0
8 kHz, fast_hot    BP − LP  −44.4   −24.3  −0.8  −44.1
500 Hz, tt         LP       −24.4   −4.6   +0.5  −6.9
500 Hz, tt         BP − LP  −20.7   −11.1  −0.9  −50.7
500 Hz, slow_cold  LP       −24.4   −4.4   +0.4  −6.8
500 Hz, slow_cold  BP − LP  −20.6   −10.9  −1.0  −51.7
500 Hz, fast_hot   LP       −24.2   −4.9   +0.4  −7.0
500 Hz, fast_hot   BP − LP  −20.4   −11.7  −1.1  −49.5
=================  =======  ======  =====  ====  =======

11.4 Operating range
--------------------

Four runs outside CI give the operating range of the section, each a make
target with ``VIEW=`` for the extracted cells and no mismatch.

``make powercodes`` runs the power bench on each setting at each corner at
codes 0, 7 and 15. The first table counts each bias pin at its own pin
voltage, which is what the section dissipates; the second counts the pin
currents as drawn from VDD, as a bias generator on the same supply would.
Both in uW.

=========  ======================  ======================  ======================
Corner     500 Hz, c0/c7/c15       2 kHz, c0/c7/c15        8 kHz, c0/c7/c15
=========  ======================  ======================  ======================
tt         0.0246/0.0271/0.0299    0.0962/0.1058/0.1168    0.3707/0.4070/0.4488
slow_cold  0.0223/0.0248/0.0273    0.0885/0.0970/0.1068    0.3410/0.3733/0.4106
fast_hot   0.0284/0.0312/0.0344    0.1022/0.1126/0.1245    0.3881/0.4270/0.4717
=========  ======================  ======================  ======================

=========  ======================  ======================  ======================
Corner     500 Hz, c0/c7/c15       2 kHz, c0/c7/c15        8 kHz, c0/c7/c15
=========  ======================  ======================  ======================
tt         0.0293/0.0318/0.0346    0.1119/0.1215/0.1325    0.4183/0.4547/0.4965
slow_cold  –                       –                       0.3715/0.4038/0.4411
fast_hot   –                       –                       0.4555/0.4944/0.5392
=========  ======================  ======================  ======================

The bench prints the pins-from-VDD figure on the 500 Hz and 2 kHz settings
at tt only. The most the section draws is 0.539 uW, on the 8 kHz setting at
fast_hot at code 15 with the pins drawn from VDD, against the 1 uW limit.
At the reset code the section draws more than before the trim (0.407 uW
against 0.388 uW at tt on the 8 kHz setting), because the dumped segments
carry 9/50 of each pin current from VDD and the pin currents were raised
by about 2 % (section 12.5).

``make commonmode VIEW=`` runs the section on the 8 kHz setting with
50 mVpp at 1.6 kHz (f0/5) on an input common mode of 0.3 to 0.8 V, at
slow_cold and fast_hot, and reads lowpass THD, the lowpass gain at the
tone and the DC shift of LP from the input.

===========  ================  ================  ================  ================
Common mode  THD, slow_cold    Gain, slow_cold   THD, fast_hot     Gain, fast_hot
===========  ================  ================  ================  ================
0.30 V       −73.3 dBc         1.031             −73.1 dBc         1.038
0.50 V       −73.9 dBc         1.031             −74.8 dBc         1.039
0.60 V       −73.8 dBc         1.032             −75.0 dBc         1.039
0.65 V       −62.1 dBc         1.032             −75.0 dBc         1.039
0.70 V       −41.4 dBc         1.039             −75.0 dBc         1.039
0.80 V       −5.3 dBc          1.440             −75.1 dBc         1.039
===========  ================  ================  ================  ================

At 1.08 V and 0 C THD rises by 12 dB at 0.65 V, is barely inside −40 dBc
at 0.7 V, and the section fails at 0.8 V. The likely cause is the
headroom between VDD and the tail of each OTA's PMOS input pair; no run
has isolated it. At 1.32 V nothing changes up to
0.8 V. LP stays within 1.7 mV of the input at DC at every level but 0.8 V
at slow_cold (8.4 mV). The input common-mode range is therefore 0.3 to
0.6 V for full linearity over the corners and 0.3 to 0.7 V for the
specification's −40 dBc; levels below 0.3 V were not run.

``make qlimit VIEW=`` runs step500 on the 500 Hz setting with IQ raised
in steps of 4 % above the setting's source current at fixed IF, at every
corner. The bench starts BP and LP 0.4 V apart, steps the input by
+20 mV and −100 mV, and reads the BP residual at the end of each step, as
step500 does. The table gives the residual against IQ/IF at the pins.

=======  ===========  ===========  ===========
Scale    tt           slow_cold    fast_hot
=======  ===========  ===========  ===========
1.00     1.382:       1.384:       1.381:
         0.0016 mV    0.0010 mV    0.0026 mV
1.04     1.437:       1.438:       1.436:
         0.0064 mV    0.0025 mV    0.0070 mV
1.08     1.491:       1.493:       1.490:
         0.115 mV     0.036 mV     0.019 mV
1.12     1.546:       1.547:       1.544:
         5.02 mV      0.958 mV     0.310 mV
1.16     1.600:       1.602:       1.598:
         206.6 mV     95.6 mV      7.87 mV
=======  ===========  ===========  ===========

Against the 1 mV of the stability row, the last IQ/IF at which the step
settles is 1.491 at tt, 1.547 at slow_cold and 1.544 at fast_hot, and the
first at which it does not is 1.546, 1.602 and 1.598. At tt the section
at 1.600 ends the run 207 mV from its final value, half of the 0.4 V it
started from, so the disturbance has not decayed; the hand analysis of the large-signal limit puts it at 1.618
(DIGSOS plan: design review, section 2, finding R4). The 500 Hz setting
runs at 1.382, 7.9 % below the last settling ratio at tt. The trim holds
IQ/IF within 0.014 % over its codes, so it does not move this margin.
This run gave every event 32 ms. The record now uses step500's own events
and time step and was taken again on the drawn section, with the same
boundary at every corner (section 16.1).

``make thdsweep`` runs lowpass THD at 400 Hz on the 2 kHz setting at tt
against input amplitude, on the extracted transistors and on the model
beside them, and writes doc/thd_amplitude.toml. THD reaches −40 dBc at
161.5 mV peak on the transistors and at 161.9 mV on the model. Below
about 100 mV the two curves lie within 3.5 dB of each other, the model
lower.

12. Trim, analog half
=====================

The trim scales both pin mirrors of bias_ref by k(c) = (43 + c)/50, one
code c from 0 to 15 for both, with the reset code 7 at k = 1 (DIGSOS plan,
section 10). IQ/IF and so Q stay put while f0 moves with k. Every figure in
this section comes from the extracted netlists unless it is marked
otherwise.

12.1 DAC
--------

Each pin mirror feeds a fixed output of 43/50 and a 16/50 copy from the one
input diode. The copy is split into sixteen equal segments on one source
and one gate, in groups of 8, 4, 2 and 1 and a spare, and each group is
steered by a pair of 0.3/0.3 um switches either to the sink or to a dump at
VDD. Every bottom device of the mirror, the DAC included, has the input
diode's own size, and every ratio is a count of strings: strings of 26, 28
and 30 devices give the fixed 43/50, one of 25 the 16/50 copy. A binary
current divider on one copy was chosen over thermometer segments with
their own mirror outputs, because the copy is then one mirror output whose
error scales all sixteen segments alike. The copy has its own cascode at
the input cascode's density, so its drain sits where the diode's drain
does.

In the drawing the segment and switch rows lie above the cascode rows of
the fixed part, F and Q rows alternating, and each segment row holds one
group-3 segment on the left and one of a smaller group on the right. The
fixed rows and their common centroid are those of the signed-off cell.
bias_ref grew from 139.2 × 119.8 um (16683 um²) to 231.6 × 330.3 um
(76488 um²).

12.2 Design failures
--------------------

*Ratios from device widths.* The first cut set the ratios by width, with
5.16 um segments against the 6 um of the diode. In weak inversion the
model's current falls well below W/L for narrower or shorter devices, and
the copy came out at 0.79 of its drawn ratio instead of 0.86. Every bottom
device now has the diode's size and every ratio is a string count.

*R-2R divider.* A ladder divider on the copy was tried next. Its legs end
at the switches near 0.9 V while its links stay near 0.2 V, and the legs'
output conductance (6 % from 0.4 to 0.9 V) compounded along the ladder into
steps of 0.89 to 1.36 of the nominal step at tt. Equal segments whose
drains all sit at a switch replaced it.

*Off-switch leakage.* A group cut off by its gate at VGS = 0 passes more
than a 50 pA step at fast_hot, since a long sg13_lv NMOS conducts about
25 nA per unit W/L there. Every group is therefore steered, never cut, and
the off switch has its gate 0.6 V or more below both ends. Wide switches
then leaked through their gates: an off switch at fast_hot tunnels about
3.4 pA per um of width from its drain into the grounded gate, so the
switches are 0.3/0.3 um.

12.3 Off state
--------------

trim_char holds a replica of each F steering and dump switch, of its size,
with its gate at VSS and its ends at the sink or VDD and at the group
node, so that each replica passes what the real switch passes when off. It
sums the off steering switches at code 0, which take current from the
sink, and the off dump switches at code 15, which take it from the groups,
on the 500 Hz setting, and gives the larger in steps. ``signoff run
signoff/core.toml`` notes the eight replicas as kit devices that are in no
layout: they belong to the bench, not to bias_ref. The row trim_off_state asks for less than a quarter of a step at
fast_hot. Run C gives 0.093 steps at fast_hot, 0.010 at tt and 0.001 at
slow_cold.

12.4 Characterisation
---------------------

trim_char runs bias_ref alone at every code on the 500 Hz and 8 kHz
settings, with the sinks held where the tail bank's diodes sit, and prints
k as the sink current over the pin current. The table gives run C.

==========================  =======  =========  ========  ==========================
Figure                      tt       slow_cold  fast_hot  Row, limit
==========================  =======  =========  ========  ==========================
k_f at c = 0, 500 Hz        0.8440   0.8537     0.8415
k_f at c = 7, 500 Hz        0.9798   0.9923     0.9740
k_f at c = 15, 500 Hz       1.1371   1.1510     1.1285
k_f at c = 7, 8 kHz         0.9801   0.9935     0.9338
smallest step, 500 Hz       0.9614   0.9519     0.9353    trim_monotonic, above 0
largest step, 500 Hz        0.9996   1.0060     1.0014
smallest step, 8 kHz        0.9404   0.9198     0.9102    trim_monotonic_8k, above 0
largest step, 8 kHz         0.9961   1.0106     0.9556
IQ/IF error over the codes  0.014 %  0.011 %    0.010 %
off-state error, steps      0.0101   0.0011     0.0934    trim_off_state, below 0.25
==========================  =======  =========  ========  ==========================

Steps are in units of 1/50 of the pin current. k at the reset code is
about 2 % below 1 on the 500 Hz setting and 7 % below at fast_hot on the
8 kHz setting. The runs do not split this error between the fixed output
and the copy. The pin currents absorb it at tt (section 12.5), and the
search absorbs it on each part. The ratio IQ/IF is held to 0.014 % over
all sixteen codes, so the trim leaves Q where it was.

12.5 The section at the reset code
----------------------------------

benches/section.spice drives the eight trim lines from DC sources through
1.5 kOhm at the parameter trim_code, 7 unless a bench sets another code.
With k at the reset code near 0.98 on the F side, f0 fell by about 2 % at
tt, so the pin currents were chosen again at tt and are held at every
corner. The bench source currents moved as below.

=======  ===================  ===================
Setting  IF source, before    IQ source, before
         and after            and after
=======  ===================  ===================
500 Hz   2.37 → 2.402 nA      3.268 → 3.312 nA
2 kHz    9.62 → 9.787 nA      12.2 → 12.41 nA
8 kHz    40.7 → 41.43 nA      41.76 → 42.51 nA
=======  ===================  ===================

At these currents the extracted section at tt gives f0 of 499.8 Hz,
1999 Hz and 7989 Hz and Q of 2.022, 2.031 and 2.035 on the three settings,
with IQ/IF at the pins of 1.382, 1.274 and 1.038 (ac500 and ac8k in
``signoff run signoff/digsos.toml``, ac2k in ``make datasheet``). That
run ended in SIGNOFF PASS with every row met at every corner at the reset
code. power8k rose from 0.388 uW to 0.407 uW at tt (section 11.4).

12.6 Search
-----------

The trim bench (measure/trim.py, benches/trim_ac.sp) takes the corner's
process and capacitor corner at 27 C and 1.2 V, and runs AC on the 500 Hz
setting at the codes that the search asks for. The search first runs
codes 7 and 8, which give the direction of the law, and halves the
interval that holds 500 Hz until two neighbouring codes bracket it. It
then runs the 8 kHz setting at both codes and keeps the one whose larger
f0 error over the two settings is smaller, and runs its other neighbour
too, so that the step on both sides of the kept code is known. That is at
most eight AC runs for sixteen codes (section 13.3). A step smaller than 0.2 % of f0 or of the wrong sign, a
target beyond an end code by more than half a step, or an AC run with no
peak raises an error, and the bench then prints no figure, so its rows
fail. tests/test_trim.py runs the search on known f0(c) tables rising and
falling, with a flat step, a reversed step, targets beyond both ends, a
run with no peak and a garbled run output, and on pairs of 500 Hz and
8 kHz tables where either setting decides the code.

The code found is held. The errors after trim at 27 C and 1.2 V come from
the search's own runs at that code. The bench then runs the same two at the corner's
own temperature and supply for the drift, and both settings at codes 0
and 15 at the corner's own conditions for Q.

12.7 Corners and crossings
--------------------------

The search conditions of a corner are its process and capacitor corner
only, so slow_cold and ss_hot_low search the same part, as do fast_hot
and ff_cold_high. In ``signoff run signoff/digsos.toml``
(extracted, no mismatch) every trim row is met at the three corners.

=========  ====  ====  =======  =======  =======  ========  ===========  ===========
Corner     Code  Runs  Error,   Error,   Drift,   Drift,    Q, 500 Hz,   Q, 8 kHz,
                       500 Hz   8 kHz    500 Hz   8 kHz     c0/c15       c0/c15
=========  ====  ====  =======  =======  =======  ========  ===========  ===========
tt         7     5     −0.04 %  −0.15 %  0        0         1.989/2.054  1.908/2.182
slow_cold  11    7     −0.36 %  −1.00 %  +9.16 %  +9.16 %   1.993/2.012  1.815/2.048
fast_hot   4     7     −0.53 %  −0.05 %  −9.37 %  −13.41 %  1.967/2.064  1.981/2.293
=========  ====  ====  =======  =======  =======  ========  ===========  ===========

slow_cold finds the same code and errors as ss_hot_low below, and
fast_hot the same as ff_cold_high, as they must; only the drift and Q
differ.

``make trimcrossings VIEW=`` runs the trim bench at the four crossings
(no mismatch). Every trim row is met at each of them. The searches took
seven or eight AC runs on the two settings. At ss_cold_low the 8 kHz
setting decided the code: code 2, the nearer on the 500 Hz setting, left
−0.88 % and −1.60 %, and code 3 leaves +1.31 % and +0.44 %.

============  ====  ========  ========  ========  ========  ===========  ===========
Crossing      Code  Error,    Error,    Drift,    Drift,    Q, 500 Hz,   Q, 8 kHz,
                    500 Hz    8 kHz     500 Hz    8 kHz     c0/c15       c0/c15
============  ====  ========  ========  ========  ========  ===========  ===========
ss_hot_low    11    −0.36 %   −1.00 %   −12.81 %  −12.53 %  1.930/1.980  1.741/1.947
ff_hot_low    13    −0.48 %   −0.03 %   −12.05 %  −13.81 %  1.909/1.975  1.733/1.939
ss_cold_low   3     +1.31 %   +0.44 %   +9.20 %   +9.16 %   2.081/2.114  2.100/2.458
ff_cold_high  4     −0.53 %   −0.05 %   +10.30 %  +10.66 %  2.056/2.135  2.122/2.494
============  ====  ========  ========  ========  ========  ===========  ===========

The step at the searched code, from the neighbouring codes that the search
ran, is 1.79 to 2.30 % of f0, so the error on the 500 Hz setting is at
most about 1.15 %, half a step, where the 500 Hz setting decides the
code. Where the 8 kHz setting decides it, the 500 Hz error can reach a
step less the 8 kHz error (section 13.3).
Drift is taken from 27 C and 1.2 V to the crossing's own temperature and
supply, and it is that of U_T and the slope factor, which no code held
from test can remove. Q at code 15 on the 8 kHz setting reaches 2.494 at
ff_cold_high against the row's 2.5, because the OTAs' gm lag grows with
their current (section 11.2). That is the narrowest margin of the trim.

The untrimmed f0 at code 7 on the 500 Hz setting at 27 C and 1.2 V is
461.1 Hz (−7.8 %) at ss_hot_low, 443.6 Hz (−11.3 %) at ff_hot_low,
550.6 Hz (+10.1 %) at ss_cold_low and 529.5 Hz (+5.9 %) at ff_cold_high.
At tt code 0 and code 15 give 429.7 Hz and 580.4 Hz against 499.8 Hz at
code 7, −14.0 % and +16.1 %. The range therefore covers the spread at
27 C with two codes to spare at each end: ff_hot_low needs code 13 and
ss_cold_low code 2 or 3.

12.8 Mismatch
-------------

The same target runs the trim bench at tt with 30 samples of mismatch.
Section 13.3 gives the record with the search of section 12.6. Q under
mismatch at mean ± 3 sigma, from the same run, is 1.683 to 2.272 at
code 0 and 1.749 to 2.323 at code 15 on the 500 Hz setting, and 1.792 to
2.001 and 2.050 to 2.284 on the 8 kHz setting, all inside 1.5 to 2.5.

13. Repairs after the review of the trim
========================================

13.1 Step benches
-----------------

step8k and step500 took most of the sign-off's simulation time, because
every event had 25 decay times (2Q/ω0) before its window. The two small
steps (+20 mV, −100 mV) now get 1 ms at 8 kHz and 16 ms at 500 Hz, about
10 decay times at Q = 2.5, and each is judged in the last quarter of its
interval (0.25 ms and 4 ms). Their windows thus start earlier after their
edges than before. The first event, the recovery from BP and LP 0.4 V
apart, keeps its 2 ms and 32 ms and its 0.5 ms and 8 ms windows, because
it is a large-signal ring-down slower than 2Q/ω0. Each bench simulates
two thirds of its former time. The events, amplitudes, edges, initial
condition, sample counts and rows are unchanged, and measure/step.py takes
a window for each event.

The table gives the residuals at 125 points a period, extracted, no
mismatch (``signoff sim`` of step8k and step500 at the three corners).

==========  ==========  ==========  ==========  ===========
Bench       Corner      Worst       Recovery    Run time
==========  ==========  ==========  ==========  ===========
step8k      tt          0.0122 mV   0.562 ms    44 s
step8k      slow_cold   0.0068 mV   0.571 ms    42 s
step8k      fast_hot    0.0409 mV   0.587 ms    42 s
step500     tt          0.0151 mV   12.95 ms    46 s
step500     slow_cold   0.0129 mV   13.24 ms    39 s
step500     fast_hot    0.0171 mV   12.12 ms    48 s
==========  ==========  ==========  ==========  ===========

The recovery is the time from the start until BP − LP stays within 1 mV
of its settled value. It is printed as step8k.recovery_ms and
step500.recovery_ms with no row. step500 at slow_cold with 30 samples,
run before the whole of CI, left at most 0.047 mV (sample 6) with
recoveries of 10.9 to 15.7 ms, against 1 mV for stability_mismatch_500.

Two speed-ups were tried on the same runs and not kept:

* A point every 1/62 of a period (2 us and 32 us) halved the run time,
  but the residuals moved by more than the 10 % allowed: step500 at
  fast_hot rose from 0.0171 to 0.0210 mV (+23 %), its second event at
  fast_hot from 2.6 to 7.5 uV, and the first event of step8k at tt from
  0.12 to 0.29 uV. The decks keep 125 points a period.
* 83 and 100 points a period (1.5 us and 1.25 us at 8 kHz, 24 us and
  20 us at 500 Hz) failed the same check. step500 at 83 points moved its
  worst residual at tt by +18 %. The first event of step8k, at 0.1 to
  0.5 uV, moved by −17 % and +13 % at 83 points and by +85 % at 100 points,
  with no trend against the step, so at that level the figure is the
  simulator's noise and no time step passes a 10 % check on it.
* KLU as the linear solver (``option klu``, step8k and step500 at tt)
  ran 13 % and 7 % faster, but moved step500's worst residual from 0.0151
  to 0.0134 mV (−11 %) and its first event from 1.0 to 5.1 uV. At these
  levels the residual is at the solver's noise, so KLU is not set.

13.2 Sign-off time
------------------

``.ci/run`` on a clean clone with an empty HOME exited 0 in 35 minutes
50 seconds on eight cores, with SIGNOFF PASS on signoff/core.toml and
signoff/digsos.toml. sweeps/citime.py sums the time of every job in the
run folders of that run (build/signoff/core and build/signoff/digsos),
each job on one core, from its command line file to its log. The table
gives each bench's share.

==============  =====  ===========  ======
Bench           Runs   Core-min     Share
==============  =====  ===========  ======
step500         90     96.1         38.9 %
step8k          93     80.7         32.7 %
ac8k            93     11.9         4.8 %
faults          24     11.7         4.7 %
ac500           93     9.3          3.8 %
thd2k           3      8.6          3.5 %
offset500       30     7.6          3.1 %
model           3      5.7          2.3 %
tone8k          3      4.3          1.7 %
ota_char        3      3.8          1.5 %
trim            3      2.4          1.0 %
trim_char       3      2.2          0.9 %
startup         3      1.1          0.4 %
the rest        34     1.7          0.7 %
total           478    247.2        100 %
==============  =====  ===========  ======

The jobs span 35.4 minutes of the run, over the 30-minute aim for eight
cores. On two cores the same jobs take at least 124 minutes, over
the 90-minute aim and over CI's 120-minute limit. Two jobs at a time run
no faster: step8k and step500 at tt with three samples and ``-j 2`` took
52 to 66 s a run, against 43 to 77 s in the eight-core run. A CI machine
with two cores would therefore time out, and CI needs at least three.

The step benches take 72 % of the time. In the review's reading of the
run before this change their sampled runs took about 83 s each; they now
take 43 to 77 s. Each run is 4000 forced time points with about 2.2
Newton iterations each, and ngspice's rusage on a 1 ms step8k run at tt
gave 86 % of the analysis time to loading the device models. bias_ref
holds 514 of the section's 1050 devices, most of them in the long series
strings of its trim DAC, and they sit at their operating point through
the transient. Two changes would shorten the benches without loosening them.
A bias_ref with fewer series devices at the same matching would cut every
section run roughly in proportion to its device count. A coarser time
step would also do it if the 10 % check of section 13.1 were taken on the
residuals above the simulator's noise, about 1 uV, rather than on every
residual; at 62 points a period step8k then passes and step500 does not.
Every other bench takes under 5 % of the time.

13.3 A trim code for both settings
----------------------------------

The first search kept the code nearer 500 Hz and held it on every
setting. The 8 kHz setting then carried the half-step quantization plus
the tracking between the settings, and with 30 samples at tt one sample
lay at −2.07 % on the 8 kHz setting. That record also gave the error after
trim as mean ± 3 sigma (−2.36 to +2.09 % at 8 kHz), which overstates a
bounded quantization error by about 1.7 times.

The search now runs the 8 kHz setting at both codes that bracket 500 Hz
and keeps the one whose larger error over the two settings is smaller
(section 12.6). For a tracking t = e8k − e500 the worst larger error is
then half the sum of a step and the magnitude of t. The bound for 3 sigma of the
tracking is

.. math::

   e_{max} = \frac{s_{max} + |\bar t| + 3\sigma_t}{2},

with s_max the largest step seen. The table gives the record of
``make trimcrossings VIEW=`` at tt with 30 samples, extracted. The steps
are those between the bracketing codes of each setting.

=================================  ======================
Figure                             Value
=================================  ======================
Error after trim, 500 Hz           −1.11 to +1.31 %
Error after trim, 8 kHz            −1.39 to +1.19 %
Larger of the two errors           0.06 to 1.39 %
Tracking e8k − e500                mean −0.03 %, sigma 0.57 %
Step, 500 Hz                       1.48 to 2.22 %
Step, 8 kHz                        1.36 to 2.08 %
Bound at 3 sigma of the tracking   1.98 %
Codes chosen                       6 to 8
AC runs of a search                5 to 8
=================================  ======================

The 8 kHz setting decided the code in 2 of the 30 samples. In one of them
the nearer code would have left −2.07 % on the 8 kHz setting. The worst
larger error falls from 2.07 % to 1.39 %, and the bound is within ±2 % on
both settings, with 0.02 % to spare. The bound uses the largest step at
tt. At the crossings a step reaches 2.30 % (section 12.7), and with the
same tracking the bound there would be about 2.0 %; the crossings have
not been run with mismatch. tests/test_trim.py checks the rule on rising
and falling laws, with a case where the 500 Hz setting alone decides, a
case where the 8 kHz error decides, a sweep of 400 targets against the
bound, a flat or reversed 8 kHz step, and an unreadable run output.

13.4 Q at the code ends under mismatch
--------------------------------------

The trim rows hold Q at codes 0 and 15 without mismatch, and at code 15 on
the 8 kHz setting Q reached 2.494 at ff_cold_high against their 2.5.
``make codeends VIEW=`` runs ac500 and ac8k at codes 0 and 15 with
30 samples at fast_hot and ff_cold_high, and step8k at code 15 on the same
samples at ff_cold_high (extracted). The table gives Q.

=======  ====  ============  =======  ======  =======================  ==============
Bench    Code  Corner        Mean     Sigma   Mean ± 3 sigma           Samples
=======  ====  ============  =======  ======  =======================  ==============
ac500    0     fast_hot      1.955    0.081   1.711 to 2.198           1.823 to 2.217
ac500    0     ff_cold_high  2.042    0.114   1.699 to 2.385           1.848 to 2.405
ac500    15    fast_hot      2.049    0.083   1.799 to 2.298           1.906 to 2.315
ac500    15    ff_cold_high  2.117    0.113   1.778 to 2.456           1.918 to 2.469
ac8k     0     fast_hot      1.970    0.033   1.870 to 2.070           1.922 to 2.070
ac8k     0     ff_cold_high  2.107    0.045   1.971 to 2.244           2.047 to 2.244
ac8k     15    fast_hot      2.278    0.038   2.163 to 2.394           2.217 to 2.393
ac8k     15    ff_cold_high  2.473    0.054   2.313 to 2.634           2.394 to 2.633
=======  ====  ============  =======  ======  =======================  ==============

On the 8 kHz setting at code 15 and ff_cold_high, Q reaches 2.634 at
mean + 3 sigma, past the 2.5 that the trim rows hold nominally and inside
the specification's 2.7. IQ/IF there is 1.04, far from the slewing limit
of 1.618, and step8k on the same 30 samples settles in every one, with at
most 0.0091 mV of residual (sample 6) and recoveries of 0.47 to 0.54 ms.
On the 500 Hz setting at code 15 and ff_cold_high, 1/Q at mean less
3 sigma is 0.400, at the 0.4 of q_margin_mismatch. That row takes the
reset code at the three corners, and no row takes the code ends under
mismatch. At code 15 the f0 rows miss at ff_cold_high (679 Hz and
10.76 kHz), as the untrimmed end of the range must, so the target checks
that every sample printed its Q instead of the run's status.

13.5 Start-up
-------------

``make startups VIEW=`` runs the signed-off startup bench beside two new
ones on the 500 Hz setting at the three corners (extracted): the bias
currents held off until 1 ms after the 100 us supply ramp
(benches/startup_bias_late.sp), and a 10 ms supply ramp with the high trim
lines ramped with it (benches/startup_ramp10m.sp). Settling is read as in
the startup bench (LP and BP − LP within 5 mV of their final values). The
convergence of each operating point is read from the ngspice log.

=================  ==========  ========  ====================  ===============================
Bench              Corner      Settle    After bias or ramp    Operating point
=================  ==========  ========  ====================  ===============================
startup            tt          2.83 ms   −                     dynamic gmin stepping
startup            slow_cold   2.01 ms   −                     dynamic gmin stepping
startup            fast_hot    4.07 ms   −                     direct
startup_bias_late  tt          4.80 ms   3.80 ms               direct
startup_bias_late  slow_cold   4.62 ms   3.62 ms               transient fallback
startup_bias_late  fast_hot    5.48 ms   4.48 ms               direct
startup_ramp10m    tt          11.87 ms  1.87 ms               dynamic gmin stepping
startup_ramp10m    slow_cold   11.15 ms  1.15 ms               dynamic gmin stepping
startup_ramp10m    fast_hot    11.93 ms  1.93 ms               direct
=================  ==========  ========  ====================  ===============================

Every run settles, well inside the 20 ms of the startup row. With the
bias held off at slow_cold, dynamic gmin, true gmin and source stepping
all failed, and the transient fallback set in the [spice] section of
signoff/digsos.toml found the operating point. Its end state is the
expected one for no supply and no bias (pins at about −1 mV, BP and LP
within 0.5 mV of 0 V), and the transient that follows settles normally.
With the supply at 0 V and no bias the DC problem has no well-defined
solution, so this fallback is expected at t = 0. In the ramp runs ngspice
notes that the DC value of each high trim line is used for the operating
point; the initial solution and the waveforms show every line at 0 V at
the start and equal to VDD along the ramp.

13.6 Records left open
----------------------

**Q margin.** ``make margin VIEW=`` ran again with the trimmed bias_ref and
the pin currents of section 12.5 (ac500, 100 samples, extracted).

==========  ========  ========  ==================  ==========  =======
Corner      Mean 1/Q  Sigma     Mean less 3 sigma   Least 1/Q   Max Q
==========  ========  ========  ==================  ==========  =======
tt          0.4946    0.0214    0.4305              0.4351      2.299
slow_cold   0.5044    0.0237    0.4332              0.4369      2.289
fast_hot    0.4956    0.0183    0.4408              0.4438      2.253
==========  ========  ========  ==================  ==========  =======

Every corner holds the 0.43 aim of section 4 and the 0.4 of
q_margin_mismatch, tt with 0.0005 to spare. Against the extracted record
made before the trim (section 9.3: 0.434, 0.437 and 0.440) mean less
3 sigma fell by 0.004 at tt and slow_cold and rose by 0.001 at fast_hot,
within the statistic's standard error of about 0.005.

**Input common mode.** ``make commonmode VIEW=`` now starts at 0.1 V
(commonmode8k, 8 kHz setting, 50 mVpp at 1.6 kHz, extracted). The table
gives the two new levels; the levels from 0.3 V up repeat the figures of
section 11.4.

===========  ================  ================  ================  ================
Common mode  THD, slow_cold    Gain, slow_cold   THD, fast_hot     Gain, fast_hot
===========  ================  ================  ================  ================
0.10 V       −19.4 dBc         0.764             −14.0 dBc         0.473
0.20 V       −56.6 dBc         1.028             −40.9 dBc         1.020
0.30 V       −73.3 dBc         1.031             −73.1 dBc         1.038
===========  ================  ================  ================  ================

Of the two corners run, fast_hot degrades first below 0.3 V, the reverse
of the upper end. No run has isolated the device that limits it. At 0.2 V
THD is −40.9 dBc at fast_hot, inside −40 dBc by 0.9 dB, and at 0.1 V the
section no longer works (gain 0.47 and LP 23 mV above the input at
fast_hot). At slow_cold and fast_hot the input common-mode range is
therefore 0.2 to 0.7 V for the specification's −40 dBc and 0.3 to 0.6 V
for full linearity. The lower end does not hold over the whole operating
range: at 70 C, slow and typical transistors fail −40 dBc at 0.2 V.

**THD against amplitude.** ``make thdsweep`` now runs at slow_cold and
fast_hot as well as tt (2 kHz setting, 400 Hz tone, extracted transistors
beside the model) and writes all three to doc/thd_amplitude.toml. The
table gives the peak input amplitude at −40 dBc.

==========  ===========  ===========  ==================
Corner      Transistors  Model        LP follows IN up to
==========  ===========  ===========  ==================
tt          161.5 mV     161.9 mV     316 mV
slow_cold   147.5 mV     147.8 mV     501 mV
fast_hot    160.5 mV     160.4 mV     398 mV
==========  ===========  ===========  ==================

The model stays within 0.4 mV of the transistors at every corner, and the
lowest figure, 147.5 mV at slow_cold, is above the 111.1 mV that the model
gives at ff_hot_low (DIGSOS subthreshold second-order section datasheet,
section 10), which the datasheet keeps as the
bound. LP follows IN, with its DC shift under 4 mV, up to the amplitude
in the last column, which at slow_cold is the end of the sweep.

14. Trim register
=================

14.1 Design
-----------

trim_ctrl holds the trim code for bias_ref. It has eight flip-flops, one
for each control line, so that trimK and trimbK each leave a flip-flop
output and no decoding glitch reaches the mirrors. Four of the lines reset
high. The kit has no plain flip-flop with an asynchronous set, so those
four bits are reset flip-flops (sg13g2_dfrbp_1) that take their line from
Q_N. The flip-flops are clocked through the kit's integrated clock gate
sg13g2_lgcp_1, which the RTL instances, because the flow's synthesis does
not infer a gate for a four-bit register. Load opens the gate, and no
flip-flop sees a clock edge with load low.

The OpenROAD flow places and routes it in a 40.3 × 37.8 um block with a
20 ns clock at the slow and fast Liberty corners. The port budgets are
4 ns in and out with a 0 ns minimum, and rst_n is timed to clk like the
data because a tester releases it on its clock edge. The flow bench prints
the slacks, route DRC and antenna counts, cell count, area and leakage of
its own run, traces the final netlist, and checks it against the RTL with
eqy.

14.2 Design failures
--------------------

*An inverter after the reset-high flip-flops.* Yosys mapped the four bits
that reset high to sg13g2_dfrbpq_1, which has no Q_N, with an inverter
after each. With sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 in DONT_USE_CELLS
those bits map to sg13g2_dfrbp_1 and the line comes from Q_N. The flow
also buffers only the inputs, and the eight line nets are marked
dont_touch before the floorplan, so repair puts no cell on them. Row
flow_lines_direct holds all eight lines straight from a flip-flop.

*The platform's supply grid.* The platform's grid stops on a core this
small with PDN-0185, because its TopMetal straps need about 54 um of
width. flow/pdn.tcl draws Metal1 rails and Metal4 straps instead, and the
straps are the block's supply pins.

*An equivalence run that cannot fail.* eqy's sat strategy, with this Yosys,
proved a netlist with two code bits swapped only as 'unknown', because its
base case is vacuous. The flow bench uses the sby strategy with Yices, which
reported the swapped netlist as not equivalent. eqy steps every flip-flop
on one clock, so it cannot see which net clocks them; row flow_gated_flops
traces each flip-flop's clock pin to the gate's output instead.

*The interface bench's first reading.* Through the operating point the
d_cosim bridges hold all eight lines low, which leaves every group of the
trim DAC with no path. bias_ref then needs about 300 us to come within
0.001 of a step after reset, so the reset slot of the interface bench is
400 us against 200 us for each load. The two readings of each slot,
99 us apart, agree within 0.0026 of a step.

14.3 Flow's LVS
---------------

The flow's ``make lvs`` writes only 'LVS not supported on this platform'
to its report and exits 0, because the platform's config.mk leaves
KLAYOUT_LVS_FILE unset. The row trim_flow_lvs stood in signoff/pending with
the reason 'tool:', and flow_equivalent stood in for it, until the flow
bench ran the platform's deck itself (section 16.5). The flow's
``make drc`` with the platform's KLayout deck reported 14 violations, all
of them density rules over the whole block (active, Metal1 to Metal5 and
TopMetal fill). The block is not filled, because fill is done at chip
level, and the route DRC of the flow bench found no geometric violation.

14.4 Locked reason
------------------

The locked configuration's reason for having no Liberty (models.no_liberty)
said at first that the section has no logic and no timing arcs. The locked
limits now say that the section's transistors have no timing arcs and that
the trim register is judged by its own testbench and flow rows, and the
project's copy equals them (the lock check of ``signoff run``).

14.5 Sign-off time
------------------

``.ci/run`` on a clean clone of the commit that added the trim register,
with an empty HOME, exited 0 in 72 minutes 21 seconds on eight cores,
with SIGNOFF PASS on signoff/core.toml and signoff/digsos.toml.
sweeps/citime.py on its run folders gives the table below, each job on
one core.

==============  =====  ===========  ======
Bench           Runs   Core-min     Share
==============  =====  ===========  ======
step8k          93     183.7        36.0 %
step500         90     167.1        32.8 %
ac500           93     25.1         4.9 %
ac8k            93     24.9         4.9 %
faults          29     21.2         4.2 %
thd2k           3      20.4         4.0 %
offset500       30     19.1         3.7 %
model           3      13.1         2.6 %
tone8k          3      10.5         2.1 %
ota_char        3      6.1          1.2 %
trim            3      5.7          1.1 %
trim_char       3      3.9          0.8 %
startup         3      3.2          0.6 %
flow            1      1.3          0.3 %
interface       1      0.7          0.1 %
the rest        35     3.8          0.7 %
total           486    509.9        100 %
==============  =====  ===========  ======

The register adds the flow (1.3 core-minutes), the interface bench
(0.7) and the testbench (under a second), and its two fault runs 1.5
core-minutes to the faults. The rest of the rise from 247 core-minutes
comes from the unchanged benches, whose runs took longer on this
machine: a step8k run took 119 s on average against 52 s in the run of
section 13.2 and 82 s in the first run with the register, and one step8k
run (fast_hot, sample 1), run alone on the idle machine after CI, took
91 s, so the machine and not the load is slower. On two cores the jobs of
this run take at least 255 minutes and on four at least 128, so on a
machine of this speed CI needs five cores or more. Section 13.2 gives
what would shorten the step benches.

15. The section drawn as macros
===============================

The section is drawn whole as two macros joined by explicit paths. sos_core
holds the two follower-integrators and OTAQ, with its tails as pins, and
bias holds bias_ref and its tail bank. digsos is one of each. Every macro
has its pins on metal at its edge and passes DRC and LVS alone, so the
runs between blocks are extracted and the estimated wire loads of digsos
are gone. The netlists are spice/sos_core.spice, spice/bias.spice and
spice/digsos.spice, and a netlist test now refuses cparasitic in any
netlist or bench.

15.1 Layout script
------------------

layout/draw_core.py had grown past 900 lines. It was split into
layout/place.py (the sheet, the kit's PCells, folded stacks, rows and
channels) and one file for each drawn cell or macro (wide_ota.py,
bias_ref.py, tail_bank.py, node_cap.py, sos_core.py, bias.py and
digsos.py). draw_core.py is left as the driver that ``make layout`` runs.
A macro draws its leaves into its own layout and places them. After the
split, each of the five leaves was compared with the single script's GDS
by a KLayout XOR of every layer, flattened, and of every label. All five
gave no polygon in the XOR and the same labels (wide_ota 3018 polygons,
wide_ota_q 4436, bias_ref 80658, tail_bank 9708, node_cap 4123). That
comparison was run once and is not part of CI.

15.2 Floorplans
---------------

The three macros are summarised below, with their sizes and the wiring
capacitance of each from run C of the DIGSOS datasheet.

.. list-table::
   :header-rows: 1
   :widths: 12 58 14 16

   * - Macro
     - Arrangement
     - Size
     - Area, wiring
   * - sos_core
     - Integrator 1 on the left with its node_cap above its OTA, integrator
       2 mirrored on the right, and OTAQ on the axis between the two OTAs.
       The caps' TopMetal2 straps face each other 6 um apart on the axis, so
       BP and LP come down side by side and run out to their OTAs on Metal4
       as mirror images. Each is 143.7 um from its cap to its own OTA. The
       three tails drop 14 um straight to the bottom edge on Metal3. vss
       runs along the bottom and up both sides on Metal4, vdd between the
       OTAs and the caps, with two Metal5 straps to the bottom edge.
     - 302.0 × 130.2 um
     - 39314 um², 820 fF
   * - bias
     - tail_bank mirrored above bias_ref, so that its buses face the
       reference and f_sink and q_sink climb 38.2 um and 32.9 um to them.
       The tails, vdd and vss leave the top edge on Metal4. IF, IQ and the
       eight trim lines leave the bottom edge on Metal2 in the order of the
       subcircuit.
     - 231.6 × 378.4 um
     - 87625 um², 4390 fF
   * - digsos
     - bias centred under sos_core with a 12 um channel between them. Each
       tail rises on Metal4 from the bias to a Metal3 track of its own and
       runs to its pin on the core. The tracks are stacked so that no rise
       crosses another net's track. vdd turns along the top of the channel
       on Metal4 and rises on Metal5 into both vdd straps of the core.
     - 302.0 × 520.6 um
     - 157224 um², 5248 fF

The macros add 28 fF to BP, 19 fF to LP and 4 fF to IN beyond the leaves'
own port capacitance, from the extracted digsos of run C (each net's
capacitance less that of the leaf ports on it). The estimate that they
replace was 8 fF on BP and LP. The model section takes the extracted
figures as its wire loads (model/circuit.spice). Each tail carries about
56 fF in digsos, of which about 10 fF is the channel.

The bias macro leaves no room beside its tail bank for a second one, so the
band filter's bias with two tail banks will be a wider macro of its own.

15.3 Block rows
---------------

signoff/core.toml lists the three macros with the leaves and gives each
macro a row of its own. sos_cap holds the node capacitance at BP and LP
within the node_cap bounds, 8.8 to 11.6 pF, and bias_tails holds IQ/IF
from the pins to the tails at both settings within 0.97 to 1.03, as the
leaf rows do. The rules script measures the macros too.

15.4 Design failures
--------------------

The first sos_cap turned the OTAs off by tying the tails to vss and ran at
1 kHz. BP then read 11.77 pF at slow_cold on the schematic, above the
11.6 pF bound before any wiring. With the tail at 0 V the input gates sit
0.5 V above their wells, in accumulation, and read near their full oxide
capacitance. The signoff run also noted that the operating point converged
only through the transient fallback, because the mirror nodes of the off
OTAs float. The bench now feeds the tails their 500 Hz setting currents
and measures at 100 kHz. The gates then sit as in use, and the OTAs' gm of
about 30 nS is under 1 % of the node admittance there. On the extracted
sos_core BP reads 10.42, 11.41 and 9.44 pF at tt, slow_cold and fast_hot.

layout/rules.py merged Metal2 to Metal5 into one region before measuring
the wide-line spacing, so it read spaces between layers. A vss strap of
the bias macro on Metal4 over a Metal2 track was reported as three
violations at 0.12 um. The rule spaces shapes on one layer, so the script
now measures each layer alone and takes the least space and the sum of the
counts. A test holds a wide Metal2 line beside a Metal3 line 0.1 um away
without a violation.

15.5 Planted layout fault
-------------------------

tests/faults/bp_open.patch leaves out the Metal3 drop that joins the BP
trunk to the input of the second integrator OTA in sos_core, so that input
floats. The fault entry of the core configuration rebuilds the layout with
the patch applied to a copy, and LVS of sos_core must fail.

15.6 The section on the macros
------------------------------

signoff/digsos.toml lists digsos, sos_core and bias with the leaves. The
section benches take digsos from the configuration's cells, so they
simulate the flat extraction of the drawn digsos. ota_char, bias_char and
the model's characterisation still include follower_integrator or the
leaves alone and simulate the extracted leaves. The trim and model
benches list every cell.

At tt the drawn wiring moved the section as shown below (ac500, ac2k and
ac8k of ``make datasheet`` against the same benches before the macros).

========  ===============  ===============  ============  ============
Setting   f0 before        f0 drawn         Q before      Q drawn
========  ===============  ===============  ============  ============
500 Hz    499.8 Hz         499.3 Hz         2.022         2.019
2 kHz     1999 Hz          1997 Hz          2.031         2.029
8 kHz     7989 Hz          7978 Hz          2.035         2.032
========  ===============  ===============  ============  ============

f0 stays within 2 % and Q within 5 % of nominal, so the pin currents were
kept.

Over the corners the rows of ``signoff run signoff/digsos.toml`` on the
drawn section stay met, and the nominal figures moved by a few tenths of a
percent at most (the DIGSOS datasheet, section 6). The sampled rows moved
more. offset_lp was −2.98 to 5.56 mV before and is −3.97 to 5.59 mV now,
and the mean Q of q_mismatch at tt went from 2.002 to 2.025 while the
nominal Q fell from 2.022 to 2.019. The flat extraction of digsos numbers
the devices anew, so each sample is likely a new draw of the same
statistics rather than a shift from the wiring. That was not checked
further.

The planted fault otaq_swapped of signoff/digsos.toml swapped the inputs of
OTAQ in spice/digsos.spice. With the section drawn, the benches simulate
the extracted digsos, so that patch no longer applied and would not have
reached the simulation. The fault now swaps the inputs in
spice/sos_core.spice and in the drawing of sos_core alike, and rebuilds
the layout. LVS still matches, and on a copy with the patch ac8k at tt
gave Q = 0.633 and f0 = 17.2 kHz, so q_8k fails.

The first clean-clone run with both layout faults of signoff/digsos.toml
ended in SIGNOFF FAIL because the build of tail_ratio failed, not because
a fault went uncaught. The two faults rebuild the layout in parallel, and
the kit's PCell library writes each preprocessed module to one fixed name
in the temp folder and deletes it after import, so one build removed the
other's file (FileNotFoundError on via_stack_code_pre.py). layout/place.py
now gives each drawing a temp folder of its own. Six drawings started at
once failed twice in six before the change and not at all after it.

15.7 Sign-off time
------------------

``.ci/run`` on a clean clone of the commit that drew the section as
macros, with an empty HOME, exited 0 in 65 minutes 14 seconds on
eight cores, with SIGNOFF PASS on signoff/core.toml and
signoff/digsos.toml. sweeps/citime.py on its run folders gives the table
below, each job on one core.

================  =====  ===========  ======
Bench             Runs   Core-min     Share
================  =====  ===========  ======
step8k            93     173.7        37.3 %
step500           90     148.8        31.9 %
ac500             93     21.1         4.5 %
ac8k              93     20.6         4.4 %
faults            40     19.5         4.2 %
thd2k             3      17.7         3.8 %
offset500         30     15.3         3.3 %
model             3      11.8         2.5 %
tone8k            3      9.7          2.1 %
ota_char          3      7.0          1.5 %
trim              3      5.0          1.1 %
trim_char         3      4.6          1.0 %
startup           3      2.5          0.5 %
drc               1      1.9          0.4 %
rules             3      1.9          0.4 %
cells: extract    16     1.1          0.2 %
flow              1      1.0          0.2 %
bias_tails        3      0.7          0.2 %
interface         1      0.5          0.1 %
bias_char         3      0.5          0.1 %
noise8k           3      0.5          0.1 %
the rest          24     0.8          0.2 %
total             515    466.2        100.0 %
================  =====  ===========  ======

On two cores the jobs of this run take at least 233 minutes and on four
at least 117, so the two-core budget of 120 minutes is still not met.
Section 13.2 gives what would shorten the step benches.

16. Repairs after the review of the macros
==========================================

The sign-off no longer fitted a CI machine with two cores, because every
transient forced a fixed step chosen so that a residual of a few
microvolts repeated within 10 %. Each transient now runs on the step that
its decision needs, shown against a case that must fail. The repairs of
the review of the trim register and the macros (DIGSOS plan: design
review, section 8) are described here with their runs. No event, window,
sample count, corner or limit of any row was changed.

16.1 Step benches
-----------------

step8k and step500 run under ngspice's own step control. The maximum step
is 1/16 of a period of f0 in step8k (``tran 1u 4m 0 7.8u``) and 1/24 in
step500 (``tran 16u 64m 0 83u``). The events, amplitudes, edges, initial
condition, windows, sample counts, corners and rows are those of section
13.1. KLU is not set. step8k_iq and step500_iq use the same steps.

The fixed step of 125 points a period, used until now, was chosen so that
a residual of a few microvolts repeated within 10 %. Against the 1 mV of
the stability rows such a change decides nothing. A step is therefore
judged on the decision that the residual feeds, against a case that must
fail. It is accepted if it passes no IQ/IF that the fixed step fails, at
any corner and on either setting, and if every residual of the signed-off
rows stays under 0.1 mV.

The case that must fail is the step at raised IQ. ``make qlimit VIEW=``
and ``make qlimit8k VIEW=`` raise IQ by 4 % a run at fixed IF, with the
events and windows of step500 and step8k (benches/step500_iq.sp and
benches/step8k_iq.sp), and sweeps/operating.py reads each run with
measure/step.py. step500_iq gave every event 32 ms and an 8 ms window
before, and now uses step500's own events. Each sweep ran at the three
corners on the extracted section at 1/16 and 1/24 of a period, and once
more as the control with its tran line at the fixed step, on a copy of the
deck that the project does not hold.

Table 16.1 gives the BP residual of step500_iq in mV against the scale of IQ
and IQ/IF at the pins at tt. The other corners lie within 0.2 % of that
ratio. The columns give the step as 125 points, 1/16 or 1/24 of a period.
"none" marks a run that printed no residual, because BP − LP was not
within 1 mV of its settled value by the first step or LP no longer
followed IN. Such a run does not settle.

======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========
\                tt                            slow_cold                     fast_hot
---------------  ----------------------------  ----------------------------  ----------------------------
Scale   IQ/IF    125       1/16      1/24      125       1/16      1/24      125       1/16      1/24
======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========
1.00    1.382    0.0147    0.0326    0.0172    0.0116    0.0317    0.0150    0.0160    0.0382    0.0306
1.04    1.437    0.0415    0.0898    0.0544    0.0375    0.0803    0.0430    0.0403    0.0927    0.0747
1.08    1.491    0.134     0.239     0.150     0.112     0.208     0.128     0.109     0.223     0.184
1.12    1.546    4.71      6.13      5.93      0.897     1.34      1.34      0.307     0.534     0.479
1.16    1.600    none      none      none      none      none      none      7.03      10.6      9.54
1.20    1.654    none      none      none      none      none      none      none      none      none
1.24    1.709    none      none      none      none      none      none      none      none      none
======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========

Table 16.2 gives step8k_iq in the same form.

======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========
\                tt                            slow_cold                     fast_hot
---------------  ----------------------------  ----------------------------  ----------------------------
Scale   IQ/IF    125       1/16      1/24      125       1/16      1/24      125       1/16      1/24
======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========
1.00    1.038    0.0121    0.0297    0.0150    0.00670   0.0178    0.00859   0.0405    0.0521    0.0477
1.04    1.078    0.0275    0.0590    0.0331    0.0155    0.0357    0.0191    0.0848    0.103     0.0975
1.08    1.119    0.0612    0.118     0.0713    0.0349    0.0717    0.0415    0.175     0.204     0.197
1.12    1.159    0.134     0.235     0.151     0.0774    0.144     0.0889    0.358     0.395     0.391
1.16    1.199    0.291     0.468     0.317     0.169     0.288     0.188     0.721     0.755     0.768
1.20    1.240    0.622     0.935     0.667     0.365     0.581     0.394     1.44      1.47      1.50
1.24    1.280    1.31      1.82      1.51      0.778     1.16      0.896     2.83      2.99      2.89
1.28    1.320    2.75      3.52      3.40      1.64      2.25      2.06      5.53      6.07      5.53
1.32    1.360    6.17      6.60      7.29      3.59      4.25      4.57      10.7      12.0      11.0
1.36    1.400    14.6      12.4      none      9.06      8.11      9.11      none      none      23.4
======  =======  ========  ========  ========  ========  ========  ========  ========  ========  ========

Table 16.3 gives, for each step, the last IQ/IF at which the step settles
within 1 mV and the first at which it does not.

=======  =========  ===============  ===============  ===============
Setting  Corner     125 points       1/16             1/24
=======  =========  ===============  ===============  ===============
500 Hz   tt         1.491, 1.546     1.491, 1.546     1.491, 1.546
500 Hz   slow_cold  1.547, 1.602     1.493, 1.547     1.493, 1.547
500 Hz   fast_hot   1.544, 1.598     1.544, 1.598     1.544, 1.598
8 kHz    tt         1.240, 1.280     1.240, 1.280     1.240, 1.280
8 kHz    slow_cold  1.281, 1.321     1.241, 1.281     1.281, 1.321
8 kHz    fast_hot   1.199, 1.239     1.199, 1.239     1.199, 1.239
=======  =========  ===============  ===============  ===============

Neither step under step control passes a ratio that the fixed step
fails. Where they differ, at slow_cold, step control fails a ratio that
the fixed step passes (1.547 at 500 Hz, 0.897 mV at the fixed step and
1.34 mV under step control, and 1.281 at 8 kHz at 1/16). Up to a few
millivolts the residuals under step control are higher than at the fixed
step, so the error leans toward failing. Far beyond the boundary, where
every step fails, some are lower. On the 500 Hz setting the boundary is
the one found before with 32 ms for every event.

IQ/IF at the pins on the 8 kHz setting is 1.038. At the fixed step the
last ratio that settles is 1.199 at fast_hot, 1.240 at tt and 1.281 at
slow_cold, 15 to 23 % above the setting, against 7.9 % on the 500 Hz
setting. At 8 kHz the residual grows smoothly, about twofold for every
4 % of IQ, as a ring that decays more slowly would. No run was made to
tell it from a limit cycle.

Table 16.4 gives the nominal residual and the time of one run at each step,
from ``signoff sim signoff/digsos.toml step8k step500 --samples 0`` at
the three corners on the extracted section, with the decks changed to
each step. Three runs shared the machine with other work, so the times
compare only with each other.

=======  =========  ==================  ==================  ==================
Bench    Corner     125 points          1/16                1/24
=======  =========  ==================  ==================  ==================
step8k   tt         0.0121 mV, 55 s     0.0297 mV, 13 s     0.0150 mV, 20 s
step8k   slow_cold  0.0067 mV, 55 s     0.0178 mV, 14 s     0.0086 mV, 14 s
step8k   fast_hot   0.0405 mV, 59 s     0.0521 mV, 12 s     0.0477 mV, 13 s
step500  tt         0.0147 mV, 60 s     0.0326 mV, 10 s     0.0172 mV, 16 s
step500  slow_cold  0.0116 mV, 61 s     0.0317 mV, 14 s     0.0150 mV, 17 s
step500  fast_hot   0.0160 mV, 60 s     0.0382 mV, 12 s     0.0306 mV, 16 s
=======  =========  ==================  ==================  ==================

A run holds 4020 points at the fixed step, 535 to 541 at 1/16 and 792 to
795 at 1/24, so the maximum step sets nearly every point. With KLU at 1/16
the six runs took 10 to 13 s against 10 to 14 s, and KLU is not set.

Table 16.5 gives the worst residual of each row under 30 samples, from
``signoff sim signoff/digsos.toml step8k step500 --corner
tt,slow_cold,fast_hot --samples 30`` on the extracted section, with the
sample in parentheses. stability is the nominal run of step8k.

======================  =========  ===================  ===================
Row                     Corner     1/16                 1/24
======================  =========  ===================  ===================
stability               tt         0.0297 mV            0.0150 mV
stability               slow_cold  0.0178 mV            0.0086 mV
stability               fast_hot   0.0521 mV            0.0477 mV
stability_mismatch      tt         0.0418 mV (19)       0.0231 mV (18)
stability_mismatch      slow_cold  0.0259 mV (19)       0.0145 mV (18)
stability_mismatch      fast_hot   0.0719 mV (18)       0.0643 mV (19)
stability_mismatch_500  tt         0.0869 mV (19)       0.0570 mV (18)
stability_mismatch_500  slow_cold  0.0836 mV (19)       0.0551 mV (18)
stability_mismatch_500  fast_hot   0.0909 mV (19)       0.0684 mV (19)
======================  =========  ===================  ===================

Both steps keep every residual under 0.1 mV. At 1/16, sample 19 of
step500 left 0.084 to 0.091 mV at every corner, within 10 % of that
bound, so step500 takes 1/24, which leaves at most 0.068 mV. step8k keeps
1/16, whose worst residual of 0.072 mV falls only to 0.064 mV at 1/24.
Under samples a run of step8k took 11 to 13 s on average at 1/16, and a
run of step500 15 to 19 s at 1/24.

The first 20 samples at fast_hot were also run at the fixed step
(``--corner fast_hot --samples 20``, extracted). Their worst residuals were
0.055 mV in step8k (sample 19) and 0.045 mV in step500 (sample 18).
Sample 19 of step500 left 0.041 mV, so more than half of its 0.091 mV at
1/16 comes from the step. Runs took 56 s in step8k and 58 s in step500 on
average.

Table 16.6 gives the core-minutes of each bench from sweeps/citime.py on the
run folders of the same session. The fixed step ran only the 20 samples
at fast_hot, so its figures are CI's count of runs at their mean time.

=======  =====  ==========  ===========  ===========  ======
Bench    Runs   125 points  1/16         1/24         Chosen
=======  =====  ==========  ===========  ===========  ======
step8k   93     86.6        18.9         23.5         18.9
step500  90     86.7        17.0         25.1         25.1
total    183    173.3       35.9         48.6         44.0
=======  =====  ==========  ===========  ===========  ======

measure/step.py and measure/data.py read the uneven points of step
control as they are. Every mean is a trapezoidal integral over time
divided by the window, and the peak-to-peak of a window is taken on the
points inside it with the waveform interpolated at its two edges.
tests/test_step.py holds a record with points every 1/16 of a period,
dense after each edge and at the start of a window, whose answers are
exact. A mean over samples or a window that reached one point early fails
it.

Not run: the rows under 30 samples at tt and slow_cold at the fixed step,
KLU on the sweeps and under samples, and any of these runs on the
schematic.

16.2 Tone benches
-----------------

thd2k and tone8k forced a fixed step of 2 us over 30 ms and 0.5 us over
4 ms, so most of their time went to points that no decision needs. Both
now run under ngspice's own step control with a maximum step (thd2k
``tran 10u 30m 0 20u``, tone8k ``tran 0.5u 4m 0 1.2u``). measure/spectrum.py
resamples the record by a cubic through the four nearest points and
refuses a record whose longest step in the window exceeds 1/100 of the
tone's period (25 us at 400 Hz, 1.25 us at 8 kHz). That guard is kept, and
both maxima stay inside it. In practice ngspice holds every step at the
maximum, since the sine sets no breakpoint, so thd2k writes 1510 points
in place of 15009 and tone8k 3344 in place of 8009.

A step is accepted if each figure moves by less than a tenth of its margin
to the limit, and if THD at the amplitude where it reaches −40 dBc moves
by less than 0.5 dB from the 2 us step at every corner. That amplitude is
the case that must fail. thd2k's peak input is now the deck parameter
amplitude (25 mV by default), and the −40 dBc amplitude of each corner is
taken from doc/thd_amplitude.toml (161.5 mV at tt, 147.5 mV at slow_cold,
160.5 mV at fast_hot, about 167 mV and 153 mV at LP). Table 16.7 gives THD
at both amplitudes. The 20 us column comes from
``signoff sim signoff/digsos.toml thd2k --corner tt,slow_cold,fast_hot --samples 0``,
with ``--at amplitude=161.5m`` (and the other two values) for the second
half. The 2 us and 10 us columns come from copies of the deck that differ
only in their tran line, run the same way. Every figure is from the
extracted section, without mismatch.

.. table:: Table 16.7 THD of thd2k against the time step, extracted

   ==========  ==========  ==========  ==========  ==========
   Corner      Input       2 us        10 us       20 us max
   ==========  ==========  ==========  ==========  ==========
   tt          25 mV       −74.14 dBc  −74.15 dBc  −73.96 dBc
   slow_cold   25 mV       −72.79 dBc  −72.79 dBc  −72.72 dBc
   fast_hot    25 mV       −74.04 dBc  −73.99 dBc  −73.86 dBc
   tt          161.5 mV    −40.00 dBc  −39.97 dBc  −39.87 dBc
   slow_cold   147.5 mV    −40.03 dBc  −39.99 dBc  −39.89 dBc
   fast_hot    160.5 mV    −39.98 dBc  −39.95 dBc  −39.84 dBc
   ==========  ==========  ==========  ==========  ==========

At 25 mV the row's margin is 32.7 dB and the largest move is 0.18 dB. At
the −40 dBc amplitude the 20 us maximum reads 0.13 to 0.14 dB above the
2 us step at every corner, so it errs toward failing.

Table 16.8 gives the bandpass gain of tone8k from
``signoff sim signoff/digsos.toml tone8k --corner tt,slow_cold,fast_hot --samples 0``
and from copies of the deck with a fixed step, extracted. The tenth of the
margin is 0.013 at tt (function_tt, 1.8 to 2.2) and 0.084 at the other
corners (function, 1.0 to 2.7). The largest move is 0.0033, at fast_hot.

.. table:: Table 16.8 bp_gain of tone8k against the time step, extracted

   ==========  ==========  ==========  ==========
   Corner      0.5 us      1 us        1.2 us max
   ==========  ==========  ==========  ==========
   tt          1.9318      1.9309      1.9303
   slow_cold   1.8435      1.8428      1.8423
   fast_hot    1.8433      1.8412      1.8400
   ==========  ==========  ==========  ==========

In one ``signoff sim`` at tt with two jobs at a time, thd2k took 16 s
against 174 s at the 2 us step, and tone8k 48 s against 108 s at 0.5 us.
KLU (``option klu``) gave the same gain to five digits and THD within
0.12 dB of the Sparse solver at both amplitudes, but ran in 18 s and 43 s
in the same run, inside the spread between runs, so it is not set.

spectrum.py was checked on records of the kind that step control writes:
steps at 0.99 of the 1/100 limit with thirty steps cut to a tenth or to a
millionth, and the window entered at ten times the resolution. THD of
known harmonics, the LP amplitude and the bandpass gain come out within
0.01 dB and 1e-4 (tests/test_spectrum.py). A record whose steps sit at
exactly 1/100 of the period can exceed it by rounding and is refused,
which is why the maxima stay a little inside it.

16.3 Offset and power benches
-----------------------------

offset500 and power8k hold the input at DC, so the section only holds its
operating point and the step decides nothing. offset500 now runs
``tran 10u 20m 0 100u`` (212 points in place of 1010) and power8k
``tran 2u 4m 0 50u`` (94 in place of 810). The check is of the same kind
as for the tone benches, on the same samples. Table 16.9 gives both, from
``signoff sim`` at the rows' own corners and samples on the extracted
section, with the former step run from a copy of the deck.

.. table:: Table 16.9 Offset and power against the maximum step, extracted

   ==============================  ===========  ===========  ==========
   Figure                          Former       New          Tenth of
                                                             margin
   ==============================  ===========  ===========  ==========
   offset_lp, tt, mean − 3 sigma   −3.973 mV    −3.971 mV    0.94 mV
   offset_lp, tt, mean + 3 sigma   5.588 mV     5.586 mV     0.94 mV
   power, tt                       0.40699 uW   0.40698 uW   0.059 uW
   power, slow_cold                0.37333 uW   0.37333 uW   0.059 uW
   power, fast_hot                 0.42698 uW   0.42698 uW   0.059 uW
   ==============================  ===========  ===========  ==========

No sample's offset moved by more than 0.005 mV. A run of offset500 took
9.2 s against 25.7 s on average over the 30 samples.

16.4 AC benches
---------------

ac500, ac2k and ac8k ran ``op`` to print the pin figures (iq_over_if,
if_pin_na, iq_pin_na) and then ``ac``, which solves the same operating
point again. With ``option keepopinfo`` ngspice keeps the point that ``ac``
solves as a plot of its own ("AC Operating Point"), placed before the ac
plot, so each deck now runs ``ac`` alone, writes ac.dat and then reads the
pin currents from that plot with ``setplot previous``. Should the plot be
missing, the pin figures are not printed and the bench fails.

The three benches were run at the three corners with three samples each
(33 runs) before and after the change, by
``signoff sim signoff/digsos.toml ac500 ac8k ac2k --corner tt,slow_cold,fast_hot --samples 3 -j 1``.
Every ac.dat is the same to the byte and every printed pin figure the same
to all its digits. Table 16.10 gives the mean time of a run, from the run
folders, with one job at a time on a machine shared with other work.

.. table:: Table 16.10 Time of an AC run, extracted, 33 runs each

   ==========  ==========  ==========
   Bench       op and ac   ac alone
   ==========  ==========  ==========
   ac500       10.4 s      6.7 s
   ac8k        11.3 s      7.0 s
   ac2k        10.1 s      6.6 s
   ==========  ==========  ==========

16.5 The flow's layout against its netlist
------------------------------------------

The flow bench now runs the platform's KLayout LVS deck
(lvs/sg13g2.lvs) on the final GDS against the final netlist. The flow
writes that netlist as CDL (its 6_final.cdl target, write_cdl with the
cells' CDL as masters), and flow/lvs.py adds the cells' CDL
(cdl/sg13g2_stdcell.cdl) and runs ``klayout -b -r sg13g2.lvs`` with the
deck's own variables (input, schematic, report, target_netlist, topcell)
in deep mode. The compare is hierarchical, with each standard cell's
transistors checked inside the cell. flow/report.py prints lvs_match and
lvs_mismatches, and the row flow_lvs holds lvs_match at 1. A missing GDS
or CDL, a missing klayout, a time-out, no verdict in the log, or an lvsdb
that does not read gives no figure, so the row fails.

Two things of the deck had to be met:

* Its CDL reader deletes ``[``, ``]``, ``$``, ``\`` and ``/`` from every
  element line, so trim[0] on an instance becomes trim0, while the
  .SUBCKT line keeps trim[0]. The twelve bus pins were then left without
  nets, and the deck still reported a match. flow/lvs.py writes the top
  netlist with the same characters deleted in its header.
* At the top level KLayout pairs nets by their connections alone. With
  trim[0] moved from Q_N to Q of its flip-flop in the CDL, the deck
  reported a match, pairing the layout's trim[0] with the schematic's
  unused Q_N net. flow/lvs.py therefore also requires every port of the
  CDL to be a pin on both sides and to pair with the schematic net of its
  own name, and counts every circuit, net, device, pin and subcircuit that
  the compare did not pair. That run now gives lvs_match = 0 with one
  mismatch.

``signoff sim signoff/digsos.toml flow`` gave lvs_match = 1 and
lvs_mismatches = 0, with every other flow row as before. The deck reported
a run time of 13.0 s, and the flow bench took 64 s against 51 s for
``make -s flow`` before the change. tests/test_flow_lvs.py reads the
lvsdb of the matching run and of the swapped port (0 and 1 mismatches),
and refuses a garbled report and a missing one. The swapped port was run
by hand on a copy of the CDL and is no planted fault of the sign-off.

16.6 Load on the outputs
------------------------

LP and BP are the integrator nodes, so whatever hangs on them adds to the
node capacitors. The damping term of the section is τ1 + τ2(1 − IQ/IF), so
capacitance on BP raises the damping and lowers Q, while capacitance on LP
enters with the negative weight 1 − IQ/IF and raises Q. Either lowers f0.
The specification loads each output with 1 pF, and every row is taken with
that load.

``make outputload`` runs ac500 and ac8k at the three corners with 0, 0.5,
1 and 2 pF added to the 1 pF on LP, and then on BP, with 1 pF on the other
output (parameters lp_extra and bp_extra of benches/section.spice,
extracted, no mismatch). sweeps/outputload.py collects the runs into
doc/output_load.toml and gives the largest extra load up to which every
run keeps Q within 1.5 to 2.5. Table 16.11 gives Q.

==========  =======  ==============================  ==============================
Corner      Setting  Q, LP + 0 / 0.5 / 1 / 2 pF      Q, BP + 0 / 0.5 / 1 / 2 pF
==========  =======  ==============================  ==============================
tt          500 Hz   2.019 / 2.139 / 2.266 / 2.549   2.019 / 1.891 / 1.782 / 1.606
tt          8 kHz    2.032 / 2.088 / 2.144 / 2.253   2.032 / 1.907 / 1.798 / 1.621
slow_cold   500 Hz   1.980 / 2.086 / 2.199 / 2.445   1.980 / 1.867 / 1.769 / 1.608
slow_cold   8 kHz    1.922 / 1.970 / 2.018 / 2.112   1.922 / 1.819 / 1.728 / 1.575
fast_hot    500 Hz   2.011 / 2.143 / 2.283 / 2.598   2.011 / 1.874 / 1.758 / 1.572
fast_hot    8 kHz    2.121 / 2.186 / 2.251 / 2.378   2.121 / 1.972 / 1.846 / 1.643
==========  =======  ==============================  ==============================

LP takes up to 1 pF beyond the specification's 1 pF, where Q reaches
2.283 at fast_hot on the 500 Hz setting. With 2 pF more Q passes 2.5 at tt
and fast_hot on the 500 Hz setting (2.549 and 2.598), toward the
large-signal limit of 2.62. The 500 Hz setting moves most because its
IQ/IF (1.382) gives the LP capacitance the largest weight. BP takes 2 pF
more, where Q is 1.572 at its lowest (fast_hot, 500 Hz). f0 falls by 4.0
to 4.9 % with 1 pF more on LP and by 5.9 to 8.0 % with 2 pF more on BP.
The datasheet gives these loads in its pins table and port note.

16.7 Records on the drawn section
---------------------------------

The records outside CI were made at first on the drawn leaves, with
estimated loads on the wiring between them. They have now been run again
on the extracted digsos, the two macros with their wiring, with the
targets that ``make records`` runs and ``VIEW=`` for the drawn section.
The step benches ran under ngspice's step control, at most 1/16 of a
period of f0 on the 8 kHz setting and 1/24 on the 500 Hz setting, and
step500_iq now repeats the events of step500 (0, 32 and 48 ms, judged
over the last 8, 4 and 4 ms) where every event had 32 ms before. Two
records are new: qlimit8k, the step8k events with IQ raised on the 8 kHz
setting, and outputload, f0 and Q with 0 to 2 pF added to the 1 pF on LP
or on BP.

The table gives each record with the core-minutes of its last run
(sweeps/citime.py on its run folders) and its main figure in the
datasheet before and after. The last runs add up to 210.6 core-minutes.

.. list-table::
   :header-rows: 1
   :widths: 22 9 30 30

   * - Record
     - Core-min
     - Before
     - After
   * - R, ``make psrrcorners VIEW=``
     - 1.0
     - LP gain from VDD at f0 +0.9 to +1.4 dB (8 kHz), +0.4 to +0.5 dB
       (500 Hz)
     - unchanged
   * - X, ``make crossings VIEW=``
     - 6.3
     - f0 −22.0 to +20.2 % (500 Hz) and −22.7 to +18.5 % (8 kHz)
     - f0 −22.0 to +20.0 % and −22.8 to +18.3 %
   * - M, ``make margin VIEW=``
     - 25.2
     - 1/Q at mean less 3 sigma 0.431, 0.433, 0.441 (tt, slow_cold,
       fast_hot)
     - 0.435, 0.439, 0.446
   * - T, ``make trimcrossings VIEW=``
     - 28.2
     - at tt with 30 samples −1.11 to +1.31 % (500 Hz), −1.39 to +1.19 %
       (8 kHz), bound 1.98 %
     - −0.75 to +1.62 % and −0.84 to +1.00 %, bound 2.11 %
   * - Q, ``make qtrack``
     - 10.6
     - Q = 2.62 at the 500 Hz ratio from 2012, 2291 and 1717 Hz (tt,
       slow_cold, fast_hot)
     - 2018, 2298 and 1726 Hz
   * - H, ``make thdsweep``
     - 59.8
     - −40 dBc at 161.5, 147.5, 160.5 mV peak (transistors), 161.9, 147.8,
       160.4 mV (model)
     - 161.3, 147.3, 160.2 mV and 161.6, 147.5, 160.1 mV
   * - P, ``make powercodes VIEW=``
     - 7.3
     - 0.539 uW at most with the pins drawn from VDD, which was printed
       at slow_cold and fast_hot on the 8 kHz setting only
     - 0.539 uW, printed on every setting at every corner
   * - CM, ``make commonmode VIEW=``
     - 23.3
     - −40.9 dBc at 0.2 V (fast_hot), −41.4 dBc at 0.7 V (slow_cold)
     - −40.9 dBc and −41.3 dBc
   * - L, ``make qlimit VIEW=``
     - 6.2
     - settles at IQ/IF 1.491, 1.547, 1.544, not at 1.546, 1.602, 1.598
     - settles at 1.491, 1.493, 1.544, not at 1.546, 1.547, 1.598
   * - L8, ``make qlimit8k VIEW=``
     - 6.2
     - new
     - settles at 1.240, 1.241, 1.199, not at 1.280, 1.281, 1.239
   * - E, ``make codeends VIEW=``
     - 26.7
     - Q at mean + 3 sigma 2.634 at worst, step8k residual at most
       0.0091 mV
     - 2.653, residual at most 0.0168 mV
   * - U, ``make startups VIEW=``
     - 5.6
     - 4.48 ms after a late bias, 1.93 ms after a 10 ms ramp (fast_hot)
     - 4.49 ms and 1.94 ms
   * - OL, ``make outputload VIEW=``
     - 4.3
     - new
     - extra load for Q within 1.5 to 2.5, 1 pF on LP and 2 pF on BP

Most figures moved by less than 1 %. The paths between the blocks add
28 fF to BP and 19 fF to LP, about 0.3 % of the node capacitance. Three
figures moved further.

The trim under mismatch (T) now gives a bound above the ±2 % of the trim
rows, and it stands in signoff/pending as trim_mismatch_bound. The
tracking between the settings has a smaller sigma than before (0.50 %
against 0.57 %), but its mean moved from −0.03 % to −0.29 %, and the
largest step among the samples is 2.44 %. Every sample still lies within
±2 % after trim. The untrimmed f0 of the samples changed as a whole
(−1.96 to +3.40 % before, −2.34 to +1.62 % after), and the records do not
show whether the samples draw the same mismatch as before.

The limit of the Q loop at slow_cold (L) fell by one step of IQ. At
IQ/IF 1.547 the residual at slow_cold is 1.34 mV under step control,
where the fixed step with the same events left 0.897 mV (section 16.1),
so the fall comes from the step control, which errs toward failing. The
limit at the pins, 1.49 on the 500 Hz setting, is set by tt and did not
move.

The step8k residual at code 15 (E) rose from 0.0091 to 0.0168 mV at worst
under step control, and stays far under the 1 mV of the stability row.

On the drawn section the first qtrack run failed at slow_cold on the
highest IF, where the deck's second operating point did not converge. The
deck (sweeps/qtrack.sp) now reads the pin ratio from the operating point
of its AC run, which keeps the point that AC solved, and the run that
followed passed at all three corners. Its core-minutes are those of the
run that passed. qlimit and the step8k part of codeends were each run
twice as well, and only their last runs are counted.

16.8 Sign-off time
------------------

``.ci/run`` on a clean clone with an empty HOME, with the benches on the
steps of sections 16.1 to 16.4, exited 0 in 18 minutes 15 seconds on
eight cores, with SIGNOFF PASS on signoff/core.toml and
signoff/digsos.toml and 519 pytest tests passed. Table 16.12 gives the
core-minutes of each bench from sweeps/citime.py on its run folders,
each job on one core.

================  =====  ===========  ======
Bench             Runs   Core-min     Share
================  =====  ===========  ======
step500           90     25.0         24.2 %
step8k            93     18.8         18.2 %
faults            40     14.1         13.7 %
ac8k              93     8.1          7.8 %
ac500             93     7.7          7.4 %
model             3      6.8          6.6 %
ota_char          3      3.9          3.8 %
offset500         30     3.3          3.2 %
trim              3      3.2          3.1 %
tone8k            3      2.6          2.5 %
trim_char         3      2.1          2.0 %
startup           3      1.6          1.5 %
thd2k             3      1.2          1.2 %
drc               1      1.0          1.0 %
flow              1      1.0          1.0 %
the rest          80     3.1          3.0 %
total             515    103.5        100 %
================  =====  ===========  ======

The clean-clone run of the code before these changes took 244.6
core-minutes with ota_char at 4.0 (DIGSOS plan: design review, section 8,
finding L1), so the two runs compare directly. The step benches fell from
65 % of that run, about 159 core-minutes, to 44, thd2k from 10.6 to 1.2,
and each AC run by about a third (section 16.4). The jobs span 17.7 minutes. On two cores
they take at least 51.7 minutes, and the set-up, layout, model and tests,
which run alone, took about half a minute more, so a two-core CI machine
needs about 52 minutes of its 120. The faults rerun their rows at every
corner and are now the third largest share. Each fault's rows use the
benches above, so they fell with them.

17. Fourth-order band filter
============================

band4 is two sos_cores in cascade on one bias with two tail banks and one
trim code. IN drives the first core, its LP1 drives the second core's IN,
and LP and BP are the second core's outputs. The band output BP − LP is
LP1 through the second section's own τs/D(s), so with equal sections it is
τs/D(s)². The netlists are spice/bias_ref2.spice, spice/bias2.spice and
spice/band4.spice. The macro is two sos_cores over the bias2 macro
(layout/band4.py, 644.00 × 764.21 µm), and its rows are in signoff/band4.toml,
a configuration of its own that takes no locked limits.

17.1 Bias with two tail banks
-----------------------------

A shared tail bank would put four integrator tails and two Q tails on one
F and one Q diode, which copies several percent low at fast_hot. Each
section therefore keeps its own, unchanged tail_bank, fed by its own 1:1
pair of f_sink and q_sink. The second pair is drawn in a second leaf,
bias_ref2, which band4 alone uses. The other choice, one bias_ref whose
second pair digsos steers to a dump at VDD, was not taken, because the
dump would draw another IF + IQ from the supply in digsos (about 0.1 µW on
the 8 kHz setting) and add the second pair's gate current to digsos's input
diodes. digsos and its rows are therefore unchanged.

The second pair repeats the first device for device on the same input
diodes, cascode gates and trim lines. The input diodes also carry the gate
current of the second pair's bottom devices, so both pairs copy lower than
bias_ref's single pair: by 1.1 % at tt on both settings, 0.4 % at
slow_cold, and 1.7 % and 3.7 % at fast_hot on the 500 Hz and 8 kHz
settings (bias2_char against bias_char, extracted). The trim takes this up
at 27 C, and IQ/IF moves by less than 0.5 %. The rows of bias_ref2 and
bias2 in signoff/core.toml hold the pair-to-pair copy within ±0.5 % (worst
0.99999), IQ/IF of each pair within ±3 % (worst 1.0155), both banks' tail
ratios (worst 1.0225), the trim steps of both pairs (smallest 0.877 of a
step) and the off-state leakage at fast_hot (0.0977 of a step). Under 30
samples of mismatch at tt the pair-to-pair copy has a sigma of 0.34 % on F
and 0.27 % on Q, worst 0.9923 (a run made once while the leaf was drawn,
not held by the project).

17.2 Design failure: the first section's BP unloaded
----------------------------------------------------

The first band4 netlist loaded LP1 with 1 pF, the load that the section
was signed off with on LP, and left BP1 with its wiring alone. The
section's damping rests on its output loads, since OTAQ sees the
difference of the two integrator outputs, and with BP1 unloaded the first
section ran at Q = 2.51 to 2.62 on the 500 Hz setting and up to 2.76 at
8 kHz, past the Q loop's large-signal limit of 2.62, with its f0 4 to 7 %
above the second's, and the band's peak and skirts moved with it.

The fix is a second 1 pF cap_cmim on BP1 inside band4, drawn in the gap
between the cores above the LP1 capacitor and reached on TopMetal2, so both
sections see the loads of the signed-off section. After it, Q1 lies within
2.14 to 2.19 at 500 Hz and 2.03 to 2.32 at 8 kHz, and f01/f02 within 0.999
to 1.025 (Table 17.1). The planted fault band4_tap keeps both capacitors.

17.3 Bounds of the shape rows
-----------------------------

The peak gain, the −3 dB band and the attenuations at a quarter and four
times the centre have no limit in the specification, so their rows hold
the response that τ2·s/(D1(s)·D2(s)) gives with each section's own Q and f0
as measured inside band4. ``make band4sections`` runs
sweeps/band4_sections500.sp and sweeps/band4_sections8k.sp (in
sweeps/band4model.toml) on the extracted band4 at the three corners, with
no mismatch. Each deck reads the first section from IN to LP1 and BP1 and
the second from LP1 to LP and BP, and measure/sections.py takes each
section's f0 from the peak of its own BP − LP and its Q as f0 over that
output's −3 dB band, both exact for τs/D(s). The peak shortfall k of each
section, from the OTAs' finite gain and the gm lag, is its measured peak
over the ideal one at its Q: the first section's on LP1, which is what the
band output carries of it, and the second's on its band output. The record
is doc/band4_sections.toml, and Table 17.1 gives it.

.. table:: Table 17.1 Sections inside band4, extracted, no mismatch (make band4sections)

   =======  ==========  ======  ======  =======  ======  ======
   Setting  Corner      Q1      Q2      f01/f02  k1      k2
   =======  ==========  ======  ======  =======  ======  ======
   500 Hz   tt          2.141   2.025   1.016    0.953   0.985
   500 Hz   slow_cold   2.143   2.049   1.006    0.960   0.987
   500 Hz   fast_hot    2.193   2.031   1.025    0.940   0.979
   8 kHz    tt          2.184   2.027   1.007    0.921   0.970
   8 kHz    slow_cold   2.026   1.921   0.999    0.932   0.976
   8 kHz    fast_hot    2.323   2.097   1.016    0.909   0.964
   =======  ==========  ======  ======  =======  ======  ======

sweeps/band4bounds.py reads the record, takes the span of each figure over
the corners of a setting and widens it by 3 % on each Q, 0.01 on f01/f02
and 0.01 on k = k1·k2, for what the ideal response leaves out. On a grid of
five points a side over Q1, Q2 and f01/f02 it measures the ideal response
with measure/band.py, the same script that the benches use. The peak is
scaled by the span of k, and so is the attenuation at a quarter of the
centre, which lies below the peak. Far above the band the gm lag adds
attenuation that the ideal response does not have (0.7 to 0.8 dB at
500 Hz and 5 to 6 dB at 8 kHz at the measured points), so the attenuation
at four times the centre keeps only its floor. The bounds are rounded
inwards. Table 17.2 gives them with the figures of ``signoff run
signoff/band4.toml``.

.. table:: Table 17.2 Shape rows, bounds and extracted figures over three corners

   ===============  ======  ======  ===============  ==============
   Row              Least   Most    Least figure     Most figure
   ===============  ======  ======  ===============  ==============
   peak_500         3.77    4.67    4.149            4.230
   peak_8k          3.22    4.85    3.590            4.350
   band_500         0.300   0.326   0.3131           0.3167
   band_8k          0.287   0.344   0.2976           0.3346
   skirt_low_500    22.9    24.6    23.81 dB         23.99 dB
   skirt_low_8k     21.7    24.9    22.69 dB         24.28 dB
   skirt_high_500   45.8            47.99 dB         48.21 dB
   skirt_high_8k    44.4            51.23 dB         54.35 dB
   ===============  ======  ======  ===============  ==============

The noise row follows from the section's own LP limit of 150 µVrms. With
the same white input-referred noise in each section, the band output
carries the first section's noise through the whole band response and the
second's through its own BP − LP. Over the section's LP noise this is
sqrt(∫|H_lp1·H_band2|² + ∫|H_band2|²) / sqrt(∫|H_lp2|²), at most 1.951
over the 8 kHz box, and the row is 1.951 × 150 = 292 µVrms. The extracted
figure is 171 to 237 µVrms.

17.4 Benches
------------

The benches share benches/band4_section.spice, which drives IN through
10 kΩ, feeds the pins from mirror-like sources as the section's benches
do, and loads LP and BP with 1 pF each. band4_ac500 and band4_ac8k sweep
from below a quarter to beyond five times f0 at 100 points a decade, and
measure/band.py reads the centre from a parabola through the peak in log
f, the band from the half-power points and the skirts at a quarter and
four times the measured centre. band4_noise8k integrates the band output
from 1 Hz to 80 kHz. band4_power8k takes the supply and both pin currents
from a transient, as power8k.

band4_thd2k drives IN with 20 mVpp at 400 Hz on the 2 kHz setting. That is
the section's own 25 mV amplitude over Q = 2.5, so LP1 stays within the
swing that thd2k signs off at every frequency, its peak near f0 included,
and the second section sees the same swing. It uses thd2k's step. The
figure is −77.4 to −79.8 dBc against the −40 dBc row.

band4_step500 applies step500's events, edges and step (1/24 of a period,
section 16.1) with both sections started with BP and LP 0.4 V apart, and
judges the peak-to-peak BP − LP in the last quarter of each interval, as
step500. The first interval keeps step500's 32 ms for the overload
recovery. The small steps follow 20 ms apart instead of 16 ms, because the
band output of two sections decays as t·e^(−t/τ) and needs 12.5 decay
times (2Q/ω0) to leave what 10 leave one section, which is 20 ms at
Q = 2.5 on the 500 Hz setting. The residual is then 0.067 to 0.119 mV at
the three corners (``signoff sim signoff/band4.toml band4_step500``,
extracted), after the −100 mV step in each.

The case that must fail is the same bench with IQ raised at fixed IF
(sweeps/band4_step500_iq.sp in sweeps/band4model.toml, extracted, tt).
Table 17.3 gives its residuals with the intervals above, and with 16 ms
for the small steps from the same bench before the change. At IQ + 4 % the
bench passes. At + 8 % the 0.4 V start has not settled by the first step
and leaves 52.5 mV, and at + 16 % BP − LP is not within 1 mV by then, so
no residual is printed. The row fails both, in the first interval, which
the change did not touch. The section alone fails at + 12 % (section
16.1), so band4's Q loops are caught at a smaller rise.

.. table:: Table 17.3 band4_step500 at raised IQ, residual in mV, extracted, tt

   ========  ==========  ==========  ==========  ==========  ==============
   IQ        First       Second      Third       Recovery    Small steps
   ========  ==========  ==========  ==========  ==========  ==============
   1.00      0.021       0.014       0.089       16.8 ms     20 ms
   1.04      0.213       0.052       0.279       20.6 ms     20 ms
   1.08      52.5        0.172       0.666       30.2 ms     20 ms
   1.08      52.5        0.584       2.181       30.2 ms     16 ms
   1.16      none        none        none        none        20 ms
   ========  ==========  ==========  ==========  ==========  ==============

17.5 Design failure: step500's intervals on the band output
------------------------------------------------------------

band4_step500 first used step500's intervals of 16 ms for the small steps.
Nominal residuals were 0.47 to 0.65 mV, and with 30 samples of mismatch at
each corner (``make band4mismatch``, a record since replaced) one sample,
the same draw at every
corner, left 1.25 mV at tt, 1.09 mV at slow_cold and 1.35 mV at fast_hot
after the −100 mV step, with recoveries of 21.3, 21.5 and 18.7 ms from
the 0.4 V start. The residual in those windows was the smooth decay of
the cascade, whose t·e^(−t/τ) tail is about σt larger than one section's
at the same time, and not a ringing Q loop. The intervals were set for
the cascade's decay as above. The step row's 1 mV, the windows' share of
the interval, the events and the time step were kept.

17.6 Operating point at slow_cold
---------------------------------

On the 500 Hz setting at slow_cold every operating point of band4 fails
gmin and source stepping and falls back to the transient one, also in the
trim search at 27 C with the ss process. With digsos's ``optran 1 1 1 10u
20m 0`` the transient from where gmin stepping left off settles: a run of
100 ms agreed with it within 10 µV at every tail and output. The starting
state matters, because a 5 ms transient left the second section's tails
13 mV and LP 15 mV off, and a 40 ms one without the stepping left the pin
nodes 2 mV off, and they moved the centre by −1 % and +4 %. A run with
50 µs steps took half the time and agreed within 10 µV on band4_ac500,
but at 0 C and 1.08 V on code 14 of the trim search and in band4_thd2k it
stopped with "timestep too small", so band4 keeps digsos's 10 µs. Each
such run takes 1.5 to 2.5 minutes against 20 s for the others. These runs
were made on copies of the band4_ac500 and trim decks and are not held by
the project.

17.7 Trim
---------

The trim bench's search runs on band4 with the rule that fits both
settings (section 13.3): the code is searched on the band centre at 500 Hz
at 27 C and 1.2 V with the corner's process and capacitors and then held
for 8 kHz. measure/trim.py takes ``--filter band4`` and reads the centre of
benches/band4_trim_ac.sp with measure/band.py. Table 17.4 gives the code
and the errors.

.. table:: Table 17.4 Trim of band4, extracted (``signoff run signoff/band4.toml``)

   ==========  ====  ==============  ==============  ===========  ===========  ========
   Corner      Code  Error, 500 Hz   Error, 8 kHz    Drift 500    Drift 8k     AC runs
   ==========  ====  ==============  ==============  ===========  ===========  ========
   tt          9     +0.30 %         −0.37 %         0            0            7
   slow_cold   14    −1.46 %         +0.26 %         +8.45 %      +9.34 %      8
   fast_hot    6     −0.88 %         −1.09 %         −8.45 %      −14.09 %     7
   ==========  ====  ==============  ==============  ===========  ===========  ========

The errors are at 27 C and 1.2 V against 500 Hz and 8 kHz, and the drift
is the move of the centre from there to the corner's own temperature and
supply with the code held. The codes lie two or three steps above the
section's (7, 11 and 4 in the DIGSOS datasheet, section 8), because the
band centre lies 2 to 4 % below the sections' f0 and the second pair's
gate current lowers both copies (section 17.1).

17.8 Planted fault
------------------

tests/faults/band4_tap.patch, a deliberate test bug, takes the second
section's input from BP1 instead of LP1 in spice/band4.spice and in the
drawn wiring, so the copy still passes LVS. The band then falls off at
first order from the first section above f0, and the attenuation at four
times the centre drops to 38.9 dB at 500 Hz and 41.7 dB at 8 kHz (tt,
extracted). band4.toml names skirt_high_8k as the row that catches it, the
cheaper run.

17.9 Records outside CI
-----------------------

Three records run outside CI on the extracted band4, all with fixed seeds.
``make band4sections`` writes doc/band4_sections.toml (section 17.3).
``make band4mismatch`` runs band4_step500 with 30 samples of mismatch at
each corner and writes doc/band4_mismatch.toml. ``make band4model``
characterises the OTAs on the drawn blocks at each corner, sets two model
sections in cascade against band4 and writes the centre-frequency and
peak-gain errors to doc/band4_model.toml.

Table 17.5 gives the step record with the intervals of section 17.4. Every
sample that printed a figure settles, the largest residual being that of
the 0.4 V start in the first interval. Samples 5, 16 and 25 at slow_cold
print none. Their operating point fails and ngspice's transient fallback,
which the 20 ms optran gives, does not hold the .ic that starts both
sections 0.4 V apart, so BP − LP moved by under 0.01 mV at the first event
and measure/step.py stopped there. Three variants on sample 5 (with
.nodeset at the .ic values, and with 1000 DC iterations and 50 gmin steps)
failed the same way. The three samples stay in the record as misses, and
the record stands in signoff/pending. A start that does not rest on .ic has
not been tried.

.. table:: Table 17.5 band4_step500 under 30 samples of mismatch, extracted (make band4mismatch)

   ==========  =======  =========  ==================  ==================
   Corner      Figures  Over 1 mV  Residual            Recovery
   ==========  =======  =========  ==================  ==================
   tt          30       0          0.034 to 0.389 mV   13.2 to 21.3 ms
   slow_cold   27       0          0.021 to 0.394 mV   14.6 to 21.5 ms
   fast_hot    30       0          0.048 to 0.377 mV   12.5 to 18.7 ms
   ==========  =======  =========  ==================  ==================

Table 17.6 gives the model record, made with the 10 µs optran of
section 17.6. The model's OTAs are fitted on bias_ref
chains as for the section (section 10.1), and its two sections carry the
drawn 1 pF on LP1 and BP1 at the capacitor corner and the wire values of
band4's extraction.

.. table:: Table 17.6 Model band filter against band4, error in % of the transistors', extracted (make band4model)

   ==========  ==============  ============  ==============  ============
   Corner      Centre, 500 Hz  Peak, 500 Hz  Centre, 8 kHz   Peak, 8 kHz
   ==========  ==============  ============  ==============  ============
   tt          +0.97           −0.11         −0.10           −2.91
   slow_cold   +4.12           −6.52         −0.59           −2.69
   fast_hot    +1.13           +0.61         +2.26           −1.45
   ==========  ==============  ============  ==============  ============

The model is farthest off at slow_cold on the 500 Hz setting, where
band4's centre is 468.0 Hz against 482.2 Hz at tt and the model's 487.3 Hz.
There, one model section gives f0 = 502.1 Hz against the drawn section's
502.9 Hz, while band4's sections run at 484 and 481 Hz (Table 17.1), so
the difference lies in band4 rather than in the model. A 100 ms transient
operating point gives the same centre within 0.01 %. band4's tail gates
sit 1.1 mV from digsos's there (0.7331 V against 0.7342 V), and
bias2_tails, with the tails held at 0.95 V, puts bias2's copies 0.4 %
below bias's. The tail currents inside band4 were not measured, and the
cause is not settled. No row
takes the model of band4.

17.10 Sign-off time
-------------------

``.ci/run`` on a clean clone with an empty HOME exited 0 in 45 minutes
11 seconds on eight cores, with SIGNOFF PASS on signoff/band4.toml,
signoff/core.toml and signoff/digsos.toml and 643 pytest tests passed.
Table 17.7 gives the core-minutes of each bench from sweeps/citime.py on
the three run folders, each job on one core. band4.toml took 34.0 of them,
core.toml 34.5 and digsos.toml 145.5.

.. table:: Table 17.7 Core-minutes by bench in the clean-clone run with band4

   ==================  ==============  =====  ===========  ======
   Bench               Configuration   Runs   Core-min     Share
   ==================  ==============  =====  ===========  ======
   step500             digsos          90     38.8         18.1 %
   step8k              digsos          93     29.4         13.8 %
   faults              all three       51     23.9         11.1 %
   trim                band4           3      18.1         8.5 %
   ac8k                digsos          93     13.7         6.4 %
   ac500               digsos          93     13.3         6.2 %
   model               digsos          3      10.0         4.7 %
   trim2_char          core            3      6.2          2.9 %
   ota_char            core            3      6.1          2.9 %
   offset500           digsos          30     5.9          2.8 %
   band4_thd2k         band4           3      5.4          2.5 %
   trim                digsos          3      5.1          2.4 %
   rules               core            3      4.3          2.0 %
   trim_char           core            3      4.3          2.0 %
   drc                 core            1      4.1          1.9 %
   tone8k              digsos          3      3.7          1.7 %
   band4_ac500         band4           3      2.9          1.4 %
   band4_step500       band4           3      2.9          1.3 %
   the rest                            89     16.0         7.5 %
   total                               577    214.1        100 %
   ==================  ==============  =====  ===========  ======

band4 adds 42.3 core-minutes: its own configuration and, in core.toml,
trim2_char, bias2_char, bias2_tails and band4_centre (8.3), besides the DRC
and extraction of its three cells, which are not split out. The machine
was slower than that of section 16.8. The benches that did not change took
1.56 to 1.69 times as long (ota_char 6.1 core-minutes against 3.9, step8k
29.4 against 18.8, ac8k 13.7 against 8.1), and core.toml and digsos.toml
without the benches of band4's cells 171.7 against 103.5. At section
16.8's speed the whole run would be about 130 core-minutes. On this
machine the jobs take at least 107.0 minutes on two cores, and the set-up,
the layout, the model and the tests, which run alone, took under a minute
more, so a two-core CI machine as slow as this one needs about 108 of its
120 minutes. The trim search of band4 is the largest new cost. Its
slow_cold runs fall back to the transient operating point (section 17.6)
and take 1.5 to 2.5 minutes each, and the search runs one AC run after
another, so at slow_cold it spans 14 of the 15.7 minutes of band4's rows.

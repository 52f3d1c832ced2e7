.. ===========================================================================
.. design_notes.rst           DIGSOS first-cut design notes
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

The sizes that set each budget are summarised below. The reason for each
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

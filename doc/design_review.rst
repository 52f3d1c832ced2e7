.. ===========================================================================
.. design_review.rst          findings against the DIGSOS plan
.. ===========================================================================

=========================
DIGSOS plan design review
=========================

1. Scope
========

The plan was read against the specification by reviewers who had no part in
it and were given only the requirements and the plan. They worked cases by
hand at the worst corner with real loads, recomputed the budgets and
reported only faults that they could show with a failing case. The plan was
then fixed. No limit of the specification was eased. A second reading of the
fixed plan added the case in section 3.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix made to the plan and the test or run that covers it. Where the covering
part is not built yet, the row of ``signoff/pending`` that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q mismatch at tt, 500 Hz setting. dQ/Q = -1.5 dG1/G1 - 1.5 dG2/G2 +
       3 dG3/G3, and the OTA mirrors at the first sizes gave 2.6 to 2.7 % of
       gm spread, so mean +- 3 sigma reached about 1.25 to 2.8.
     - Serious
     - One budget for the ratio and the OTAs, sigma(Q)/Q =
       sqrt(9 sr^2 + 13.5 sg^2) <= 8 %, with sr <= 1.5 % and sg <= 1.9 %.
       OTAQ is three units against two.
     - q_mismatch (ac500, 30 seeds). ``make qsplit`` runs mismatch on the
       OTAs alone and on the bias chain alone (sigma of 1/Q 0.0196 and
       0.0106 at the final sizes, schematic, design notes section 5), and
       the Q margin across corners is held by q_margin_mismatch (S1).
   * - R2
     - Built-in offset of the wide-range OTA. With an Early voltage of 5 V
       the unequal mirror drain voltages give 3.4 to 5.5 mV per OTA of one
       sign, so LP carries about twice that before mismatch.
     - Serious
     - Each OTA at most 1 mV of systematic offset at every corner (equal
       drain voltages, Early voltage of 20 V or more). Offset is budgeted
       as mean + 3 sigma.
     - ota_char (built-in offset at every corner), offset500 without
       mismatch at every corner, offset_lp.
   * - R3
     - Stability and start-up figures read the DC offset. A stable section
       has BP - LP = -e2 and LP - IN = 2e, so a 1 mV residual limit fails a
       good part and a dead section (BP - LP = 0) passes.
     - Serious
     - Residuals are peak-to-peak, settling is to each signal's own final
       value, and a section that does not respond or ends with LP more than
       30 mV from IN prints no figure.
     - Tests of measure.step and measure.settle: a ring on a 5 mV level, a
       steady tone, a dead trace and a stuck trace.
   * - R4
     - Large-signal stability. While all OTAs slew, BP - LP grows by
       r(r - 1)/((2 - r)(1 + r)) a half cycle, which reaches 1 at
       r = IQ/IF = 1.618 (Q = 2.62), inside the Q window.
     - Serious
     - Q held at or below 2.5 at every corner and at mean + 3 sigma, and
       step8k starts the section with BP and LP 0.4 V apart.
     - step8k at every corner, q_mismatch, and the project rows
       q_margin_mismatch and stability_mismatch (S1).
   * - R5
     - Mirror poles near 10 f0 lower 1/Q by about 3 w0/p, so Q reaches 5 at
       IQ/IF = 1.5, and a tanh model without the lag runs at another Q.
     - Serious
     - At most 6 degrees of gm lag at f0 in each OTA, IQ/IF chosen at tt with
       the lag in place, and the model carries each OTA's measured lag.
     - ota_char (gm lag at f0, every corner, both settings). The model
       bench fits a pole to each OTA's lag at every corner and prints the
       model's Q error beside its f0 error (model_f0, model_q_error, in
       ``signoff run signoff/digsos.toml``).
   * - R6
     - Noise at fast_hot. White noise rises with U_T/C to 130 to 137 uVrms
       and the kit's flicker adds about 70 uVrms at the first sizes, 143 to
       152 uVrms against 150.
     - Serious
     - White at most 115 uVrms at fast_hot and Q = 2.3 (OTA mirrors toward
       moderate inversion at 8 kHz), flicker at most 50 uVrms, Q spread 1.7
       to 2.3.
     - noise8k at every corner, printed below and above 1 kHz. The ff,
       70 C, cap bcs case is the fast_hot corner of the sign-off, where
       noise8k gives 131.8 uVrms on the extracted netlists.
   * - R7
     - An NMOS mirror diode at W/L = 1/20 sits near 1 U_T at fast_hot on the
       500 Hz setting and copies 1.58 times too much, so f0 reaches 790 Hz.
     - Serious
     - Plain NMOS mirror diodes at VGS >= 2.5 U_T there (W/L about 1/60 or
       less), and OTAQ at 3:2 unit widths so that density effects cancel.
     - ac500 at fast_hot, ota_char diode VGS. ``make crossings`` runs the
       ff, 70 C, 1.08 V crossing, where f0 at 500 Hz is 392.0 Hz on the
       schematic and 391.1 Hz extracted, and the diode VGS 2.88 and
       2.80 U_T (design notes sections 6 and 9.3).
   * - M1
     - OTAQ with swapped inputs gives Q = 1/3.5 = 0.29, not 0.4.
     - Minor
     - Fault text corrected.
     - Planted fault otaq_swapped, which must fail q_8k. ac8k on the
       patched schematic gave Q = 0.30 at tt.
   * - M2
     - THD is set by OTA2 and OTAQ, which see 0.21 of the input at 400 Hz,
       not by OTA1, so tanh distortion is near -70 dBc.
     - Minor
     - Budget corrected.
     - thd_lp (thd2k).
   * - M3
     - The 8 kHz sweep must pass 30 kHz to find the upper -3 dB point at
       the fast corners.
     - Minor
     - Sweeps reach at least 5 f0.
     - ac8k sweeps to 300 kHz, ac500 to 20 kHz.
   * - M4
     - The bias pins sit near 0.75 V (two stacked VGS), not 0.5 V.
     - Minor
     - Power budget of 0.50 uW.
     - power (power8k).

3. Second reading
=================

The case below came from a second reading of the fixed plan, again without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Corner spread and mismatch add in 1/Q. A corner at Q = 2.3 with a
       +2 sigma part (8 % at Q = 2 is 0.04 in 1/Q) reaches Q = 2.8 and, with
       little OTA lag, G3/G = 1.645, above the 1.618 at which a large
       disturbance grows into a limit cycle. Even at tt a +3 sigma part
       reaches Q = 2.63. ac500, ac8k and step8k ran without mismatch, and
       q_mismatch ran at tt alone.
     - Serious
     - Budget corner and mismatch together in 1/Q, so that G3/G stays below
       1.618 at each corner's 3 sigma. The project holds 1/Q at 0.4 or more
       (Q at most 2.5) at mean less 3 sigma in every corner.
     - Project rows q_margin_mismatch (ac500 1/Q, 30 seeds, every corner)
       and stability_mismatch (step8k, 30 seeds, every corner). Both are
       met in ``signoff run`` on the schematic, with 1/Q at 3 sigma of
       0.408 at slow_cold.

4. Review of the first cut
==========================

The first cut, with every block as transistors and every row met on the
schematic at the three corners, was read against the plan for faults that
drawing the core and writing the model would meet. Its netlists, benches,
measurement code and the run folders of a whole ``signoff run`` were read,
and ac500 and ac8k were run at four crossings. Each finding below was
checked by hand against the run data. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The split capacitors sat in follower_integrator, which every deck
       includes as schematic. With layout keys on the four listed leaves,
       the 10 pF of each node, which sets f0 and the noise, would still be
       the schematic's while the rows claim an extracted layout.
     - Serious
     - The capacitor is its own leaf block, node_cap, drawn and listed with
       the others. follower_integrator holds only a wide_ota and a node_cap.
       The wiring between blocks was not drawn and kept its estimated loads
       in digsos until the section was drawn as macros.
     - Netlist tests (no cap_cmim outside node_cap, and no cparasitic in any
       netlist since the wiring is drawn) and the node_cap_value row of the
       core configuration
       (9.06 to 11.05 pF, extracted).
   * - F2
     - model_f0 alone cannot catch a model without the OTA lag. The locked
       corners nearly cancel the f0 shift, and such a model is about 4 % off
       in f0 at 8 kHz but runs at Q = 1.37 instead of 2.
     - Serious
     - The model bench also prints the model section's Q and its Q error,
       both held as project rows, and the model is compared with the
       transistors at the crossings.
     - Project rows model_q_500, model_q_8k and model_q_error at every
       corner in ``signoff run signoff/digsos.toml`` (Q error +3.9 to +6.1 %,
       model against extracted), and ``make modelcrossings`` at ss_cold_low
       and ff_hot_low (4.9 and 5.2 %), recorded in the design notes.
   * - F3
     - Large-signal stability was tested where it has the most margin. The
       limit cycle depends on IQ/IF, which is 1.27 at 8 kHz (growth 0.21 a
       half cycle) but 1.45 at 500 Hz (0.48), and near 1.54 (0.71) for a
       3 sigma part at slow_cold, against 1 at 1.618.
     - Serious
     - A step500 bench with the step8k events scaled to the 500 Hz setting,
       with mismatch at every corner.
     - Project row stability_mismatch_500 on the step500 residual, 30
       samples, every corner. Met on the extracted netlists, 0.009 mV at
       worst.
   * - F4
     - Q at 8 kHz rests on mirror lag that layout adds to. Each degree of
       gm lag moves 1/Q by about 0.03, and strap capacitance of 70 um NMOS
       stacks adds about 0.7 degree. Q at 8 kHz had not been run under
       mismatch.
     - Serious
     - Q at 8 kHz under mismatch held at every corner. NMOS stacks folded so
       that their gate straps stay short. Pin currents chosen again at tt
       on the extracted netlists.
     - Project row q_mismatch_8k (ac8k, 30 samples, every corner), met on
       the extracted netlists with 1.82 to 2.25 at 3 sigma, and every row of
       the section on its extracted netlists.
   * - F5
     - q_margin_mismatch passed on one draw. 1/Q at mean less 3 sigma was
       0.408 against 0.4 with sigma(1/Q) of 0.031 from 30 samples, and the
       standard error of mean less 3 sigma is about 0.013.
     - Serious
     - Size for 1/Q at mean less 3 sigma of at least 0.43 at every corner on
       a 100-sample run outside CI. The kit's width term (4 nm a device, not
       scaled by area) was suspected as the floor that longer NMOS stacks
       did not remove. ``make widthterm`` showed that it is not (1.2 to
       4.5 % of the variance). The threshold term of the OTA NMOS mirrors
       was, and twice the mirror and bias_ref area gave 0.437 at worst,
       at the cost of gm lag (14 to 17 degrees at 8 kHz).
     - ``make margin`` (100 samples, every corner): 0.437 at worst on the
       schematic and 0.434 on the extracted netlists, recorded in the
       design notes, and q_margin_mismatch (30 samples) in CI.

5. Review of the built section and of the trim plan
===================================================

The built section, signed off on its extracted core, was read with its
netlists, layout script, model, benches and datasheet, and run on its
extracted netlists at points that the project did not hold. The plan for
the trim and the band filter was then read for faults between the parts
(DIGSOS plan: design review, section 6). Findings G1 to G4 are on the
built section and T1 to T5 on the plan. No limit was eased. Where the
covering part is not built yet, the row of ``signoff/pending`` that holds
it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Ref
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The model section ran high by a nearly fixed amount at every corner
       and crossing, +2.3 to +2.7 % in f0 and +3.9 to +6.1 % in Q, with the
       cause not isolated.
     - AC runs of each OTA's input and output admittance at the model
       bench's bias showed 86 fF (wide_ota) and 130 fF (wide_ota_q) on each
       input, most of it between the two inputs, which the model lacked.
       model/ota.va gained cin, cdiff and cout, fitted at every corner and
       setting. Three tries are recorded in the DIGSOS design notes,
       section 11.1.
     - Project rows model_f0_fit (±2 %) and model_q_error (tightened to
       ±5 %) in ``signoff run signoff/digsos.toml``, and tests of the
       capacitance fit in measure.fit on a known admittance.
   * - G2
     - At one IQ/IF, Q climbs with f0 because the OTA mirrors' lag grows
       with their current. A user who tunes f0 between the settings at a
       fixed ratio could pass the large-signal limit of Q = 2.62.
     - The IQ/IF for Q = 2 against f0 at three corners, and Q against f0
       at each setting's ratio, are run and published with the f0 at which
       each fixed ratio reaches the limit. The trim scales IF and IQ
       together.
     - ``make qtrack`` (nine f0 values, tt, slow_cold, fast_hot,
       extracted), recorded in the DIGSOS design notes, section 11.2, and
       the trim rows on Q at codes 0 and 15.
   * - G3
     - Supply rejection was not given. Half of each node capacitor returns
       to VDD, so VDD ripple near f0 reaches LP at about unity gain.
     - A psrr bench, LP and BP − LP per volt of VDD from 10 Hz to 1 MHz on
       the 8 kHz and 500 Hz settings, and a supply ripple bound in the
       datasheet's operating conditions.
     - psrr bench at every corner in ``signoff run
       signoff/digsos.toml`` (printed, no row), recorded in the DIGSOS
       design notes, section 11.3.
   * - G4
     - The operating range was given only at the points in use: the input
       common-mode range, the IQ/IF at which a large step stops settling,
       power off the 8 kHz setting and tt, and THD against amplitude on the
       transistors were listed as not run.
     - Each is run and published with its run.
     - ``make commonmode``, ``make qlimit``, ``make powercodes`` and
       ``make thdsweep``, recorded in the DIGSOS design notes,
       section 11.4.
   * - T1
     - A trim search at every corner would take out the U_T drift that no
       trim can remove, so the f0 rows could never fail and the range would
       be sized twice too coarse.
     - The trim bench searches the code at the corner's process and
       capacitor at 27 C and 1.2 V on the 500 Hz setting, holds it, and
       measures at the corner's own temperature and supply. The law is
       k(c) = (43 + c)/50, 0.86 to 1.16.
     - Project rows trim_f0_500 and trim_f0_8k (±2 % at 27 C) and the four
       trim Q rows in ``signoff run signoff/digsos.toml``, with the drift
       printed; tests of the search on known f0 tables in both directions,
       a flat step, a code out of range and a garbled run output.
   * - T2
     - An interface bench loading codes 0, 6 and 15 could not see a
       reversed code bus, and equal segments hide the order of the lines.
     - Load 0, 1, 2, 4, 8, 7 and 15 and check each k against the law
       within half a step; the planted fault reverses code[3:0].
     - Project rows interface_k_error and interface_order in ``signoff run
       signoff/digsos.toml`` (trim_ctrl's RTL under d_cosim on the
       extracted bias_ref at tt, codes 0, 1, 2, 4, 8, 7 and 15), and the
       planted fault trim_bus, caught by logic_failures and by
       interface_order. The analog half's k at every code is held by
       trim_char in ``signoff run signoff/core.toml``.
   * - T3
     - A whole-section macro cannot share one bias: two digsos macros in a
       band filter fail LVS against one bias_ref or take half the pin
       current each.
     - Draw the section core (integrators and OTAQ, tails as pins) and the
       bias as separate macros.
     - sos_core and bias are drawn and each passes DRC and LVS alone in
       ``signoff run signoff/core.toml``, with rows sos_core_cap_bp,
       sos_core_cap_lp, bias_ratio and bias_ratio_8k and the planted fault
       bp_open. digsos is one of each, and the section rows of
       ``signoff run signoff/digsos.toml`` simulate its extraction.
       band4 is two sos_cores over one bias2 macro, drawn with explicit
       paths, and passes DRC, LVS and extraction in ``signoff run
       signoff/core.toml`` with its row band4_centre_500 (tt). Its band
       rows (centre, peak, band and skirts at both settings, noise, THD,
       power, step and trim) are in ``signoff run signoff/band4.toml`` on
       its extraction, with the planted fault band4_tap (DIGSOS design
       notes, section 17).
   * - T4
     - A shared tail bank would put more gate area on each diode node and
       copy several percent low at fast_hot.
     - bias_ref gains a second 1:1 output pair feeding a second, unchanged
       tail_bank.
     - bias_ref2, a second leaf with both pairs for band4 alone, and bias2
       with two tail banks. Rows bias_ref2_ratio, bias_ref2_ratio2,
       bias_ref2_pair_copy, bias_ref2_pair_copy_8k, trim2_monotonic,
       trim2_monotonic_8k, trim2_off_state and bias2_ratio_a/b on both
       settings in ``signoff run signoff/core.toml`` (benches bias2_char,
       bias2_tails and trim2_char, extracted, three corners); band4's power
       row in ``signoff run signoff/band4.toml``.
   * - T5
     - CI time would pass 50 minutes with the band filter's sampled runs,
       the trim search, trim_char, the flow and a segmented bias_ref.
     - The sampled records run as make targets outside CI, the trim DAC
       uses sixteen segments of a 16/50 copy, and CI is timed again before
       each landing.
     - The CI time stated in the README, from a clean clone with an empty
       HOME. The clean-clone run with the trim register took 72 minutes
       21 seconds on eight cores and 510 core-minutes (DIGSOS design notes,
       section 14.5), and after the repairs of section 7 below 18 minutes
       15 seconds and 103.5 core-minutes. band4's sampled step and its
       model comparison run outside CI (``make band4mismatch`` and ``make
       band4model``) and its nominal rows in CI. With band4 the clean-clone run
       took 45 minutes 11 seconds on eight cores and 214.1 core-minutes on a
       machine about 1.6 times slower than that run's, at least 107.0
       minutes on two cores, inside 120 with little to spare (DIGSOS design
       notes, section 17.10).

The plan's minor note on the trim logic's clock is covered by the flow
bench. Row flow_gated_flops holds every flip-flop of the final netlist
behind the clock gate, and the register's leakage from the flow is added
to the section's power in the DIGSOS datasheet, section 6.5. The flow's
own LVS does not run on the kit's platform, so the row trim_flow_lvs of
``signoff/pending`` stays open with the reason 'tool:', and row
flow_equivalent (eqy of the final netlist against the RTL) stands in.

6. Review of the trim's analog half
===================================

The trim's analog half and the repairs G1 to G4 were read and run on the
extracted netlists, with the run folders of a clean-clone CI run
(DIGSOS plan: design review, section 7). Findings K1 to K5 follow. No
limit was eased, and no sample count, corner or row was dropped.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Ref
     - Failing case
     - Fix
     - Covered by
   * - K1
     - CI took 48 minutes on a clean clone before the trim register, the
       flow and the band filter. step8k and step500 took 83 % of the
       simulation time, because every event had 25 decay times before its
       window, where the small steps leave microvolts.
     - The small steps get about 10 decay times at Q = 2.5 (1 ms and
       16 ms), judged in the last quarter of the interval; the first event
       keeps its interval and window. The benches print the overload
       recovery. A coarser time step and KLU were tried and not kept,
       because they moved the residuals by more than 10 %. CI is timed per
       bench in core-minutes from its run folders.
     - Rows stability_mismatch and stability_mismatch_500 in ``signoff
       run signoff/digsos.toml``; tests of measure/step.py with a window
       per event; the per-bench time table in the DIGSOS design notes,
       section 13.2, and the CI time in the README.
   * - K2
     - The code searched on the 500 Hz setting and held left one sample of
       30 at −2.07 % on the 8 kHz setting, and the record gave the error
       after trim as mean ± 3 sigma, which overstates a bounded
       quantization error.
     - The search keeps, of the two codes that bracket 500 Hz, the one
       whose larger error over the two settings is smaller. The record
       gives the sample range, the tracking between the settings and the
       bound that the rule gives at 3 sigma of the tracking.
     - Trim rows in ``signoff run signoff/digsos.toml``; tests of the rule
       in tests/test_trim.py; ``make trimcrossings VIEW=`` (bound 1.98 %
       at tt, 30 samples), recorded in the DIGSOS design notes,
       section 13.3. The pending row trim_mismatch_8k left the list.
   * - K3
     - Q at code 15 on the 8 kHz setting was held only nominally, and
       reached 2.494 at ff_cold_high against the 2.5 of the trim rows.
     - Q at codes 0 and 15 on both settings under 30 samples at the fast
       corners, with step8k at code 15 on the same samples, is recorded.
     - ``make codeends VIEW=``, recorded in the DIGSOS design notes,
       section 13.4, and in the datasheet.
   * - K4
     - Start-up was shown only from a 100 us supply ramp with the bias
       present, and how the operating points converged was not read.
     - Start-up with IF and IQ arriving 1 ms after VDD and from a 10 ms
       supply ramp at three corners, with the convergence of every
       operating point read from the ngspice logs.
     - ``make startups VIEW=``, recorded in the DIGSOS design notes,
       section 13.5, and in the datasheet.
   * - K5
     - The 100-sample Q margin with the trimmed bias_ref, THD against
       amplitude at slow_cold and fast_hot, and the common mode below
       0.3 V were listed as not run.
     - Each was run and published.
     - ``make margin VIEW=``, ``make thdsweep`` and ``make commonmode
       VIEW=``, recorded in the DIGSOS design notes, section 13.6.

7. Review of the trim register and the section drawn as macros
==============================================================

The trim register, the repairs K1 to K5 and the section drawn as macros
were read and run on the extracted netlists, with the run folders of a
clean-clone CI run (DIGSOS plan: design review, section 8). Findings L1 to
L8 follow. No limit was eased, and no event, window, sample count, corner
or row was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Ref
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The sign-off took 244.6 core-minutes on a clean clone (466 on a
       slower machine), so a two-core CI machine would need at least
       122 minutes against its 120. Every transient forced a fixed step
       chosen so that a sub-microvolt residual repeated within 10 %.
     - Each transient runs on the step that its decision needs, judged
       against a case that must fail. step8k and step500 run under
       ngspice's step control with a maximum of 1/16 (step8k) and 1/24
       (step500) of a period of f0, thd2k and tone8k with maxima of 20 us and 1.2 us, offset500 and
       power8k with 100 us and 50 us. KLU gave no gain beyond the spread
       between runs and is not set.
     - ``make qlimit VIEW=`` and ``make qlimit8k VIEW=`` at the three
       corners, where step control passes no IQ/IF that the fixed step
       fails; THD at the −40 dBc amplitude within 0.14 dB of the fine
       step; tests of measure/step.py and measure/spectrum.py on uneven
       time points; the per-bench time table in the DIGSOS design notes,
       section 16, and the CI time in the README (103.5 core-minutes,
       about 52 minutes on two cores).
   * - L2
     - The locked reason for having no Liberty said that the section has
       no logic, while the trim register is logic.
     - The locked limits carry a new reason, and the project's copy
       equals them.
     - The lock check of ``signoff run signoff/digsos.toml``.
   * - L3
     - The routed trim register was checked against nothing, since the
       flow's ``make lvs`` does not run on the platform.
     - The flow bench runs the platform's KLayout LVS deck on the final
       GDS against the final CDL with the cells' CDL. Every port must
       also pair with the net of its own name, because the deck pairs the
       top-level nets by their connections alone and reported a match
       with a port moved to the other output of its flip-flop. The 'tool:'
       row left signoff/pending, and eqy stays.
     - Row flow_lvs in ``signoff run signoff/digsos.toml``;
       tests/test_flow_lvs.py on a small layout with a matching and a
       swapped schematic.
   * - L4
     - The records of the datasheet predated the drawn wiring.
     - Every record runs again on the extracted section through one make
       target that names each.
     - ``make records``, with its core-minutes in the DIGSOS design notes,
       section 16, and the runs named in the datasheet.
   * - L5
     - ac500 and ac8k solved the operating point twice in each of their
       186 runs, once for the pin figures and once for the AC analysis.
     - The AC benches keep the operating point that ``ac`` solves and read
       the pin currents from it. The same change let qtrack run at
       slow_cold on the highest IF, where a second solution failed.
     - Every ac.dat and pin figure of 33 runs the same to the byte before
       and after; the per-bench time table.
   * - L6
     - The outputs are the integrator nodes, so their load sets Q, and no
       allowed load was stated. 1 pF more on LP took Q from 2.02 to 2.27
       at 500 Hz at tt, and 2 pF more to 2.55.
     - The datasheet gives the allowed extra load on each output, the
       range that keeps Q within 1.5 to 2.5 at every corner on both
       settings: 1 pF on LP and 2 pF on BP.
     - ``make outputload`` (doc/output_load.toml), the datasheet's pins
       table and port note.
   * - L7
     - In the band filter the first section's LP would carry only the
       second section's input, not the 1 pF that the section was signed
       off with, so it would run near Q = 1.85.
     - The band filter draws 1 pF of cap_cmim on the first section's LP,
       or sets its rows from the first section with its own load.
     - band4 draws 1 pF of cap_cmim on LP1 and, after the first section
       ran at Q = 2.5 to 2.76 with its BP unloaded, also on BP1 (DIGSOS
       design notes, section 17.2). Each section's Q inside band4 is the
       record of ``make band4sections``, from which band4's shape rows are
       derived.
   * - L8
     - The datasheet gave THD at most −40 dBc from 0.2 V input common mode
       over 0 to 70 C; at 70 C slow and typical transistors fail.
     - The claim names its two corners and that failure.
     - Datasheet, section 9.1.

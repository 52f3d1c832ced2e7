* ============================================================================
* band4.spice               DIGSOS fourth-order band filter, two sections
* ============================================================================

* Two sos_cores in cascade on one bias with two tail banks and one trim
* code. IN drives the first core; its LP drives the second core's IN. LP is
* the second core's LP, the fourth-order lowpass, and BP its BP; the band
* output is BP - LP, taken outside. With equal sections it is
* tau*s/D(s)^2, D(s) = tau^2 s^2 + tau s/Q + 1. All three macros are drawn,
* and so is the wiring between them.

.subckt band4 in lp bp if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss

xbias    if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1a tail2a tailqa tail1b
+        tail2b tailqb vdd vss  bias2

* first section, IN to LP1
xcore1   in lp1 bp1 tail1a tail2a tailqa vdd vss  sos_core

* 1 pF on LP1 and on BP1 to vss, where the benches load the section's
* outputs. The section's Q rests on its output loads (damping
* tau1 + tau2*(1 - IQ/IF)): it was signed off with 1 pF on each, and with
* its BP unloaded the first section runs near Q = 2.5 at 500 Hz and up to
* 2.76 at 8 kHz, past the Q loop's large-signal limit of 2.62, with its f0
* 4 to 7 % above the second's. Each unit is at node_cap's density (1.25 pF
* on 28.82 um square): 25.78 um square for 1 pF.
xcl1     lp1      vss      cap_cmim w=25.78u l=25.78u
xcb1     bp1      vss      cap_cmim w=25.78u l=25.78u

* second section, LP1 to LP and BP
xcore2   lp1 lp bp tail1b tail2b tailqb vdd vss   sos_core

.ends band4

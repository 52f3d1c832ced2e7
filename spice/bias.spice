* ============================================================================
* bias.spice                bias macro: pin mirrors, trim DAC and one tail bank
* ============================================================================

* bias_ref takes the IF and IQ pins and the trim code and sinks the trimmed
* f and q currents from the diodes of tail_bank, whose three tails leave as
* pins for one sos_core. A second section (band4) takes a second 1:1 pair of
* bias_ref's sinks into a second, unchanged tail_bank of its own, so that
* each core keeps the diode loading and copy accuracy that it was signed off
* with; that is a second subcircuit, and this one stays as it is.

.subckt bias if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1 tail2 tailq vdd vss

xref     if iq f_sink q_sink trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss
+        bias_ref
xtails   vdd f_sink q_sink tail1 tail2 tailq      tail_bank

.ends bias

* ============================================================================
* bias2.spice               bias macro of band4: pin mirrors, two tail banks
* ============================================================================

* bias_ref2 takes the IF and IQ pins and the trim code and sinks two 1:1
* pairs of trimmed f and q currents, each pair from the diodes of its own
* tail_bank. Each bank is the one that digsos was signed off with, so each
* sos_core of band4 sees the same tail copies, diode loading and IQ/IF
* accuracy as the section alone; one bank with six tails on each diode would
* copy several percent low at fast_hot. tail1a, tail2a and tailqa feed the
* first core, tail1b, tail2b and tailqb the second.

.subckt bias2 if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1a tail2a tailqa tail1b
+        tail2b tailqb vdd vss

xref     if iq f_sink q_sink f_sink2 q_sink2 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd
+        vss      bias_ref2
xtailsa  vdd f_sink q_sink tail1a tail2a tailqa  tail_bank
xtailsb  vdd f_sink2 q_sink2 tail1b tail2b tailqb tail_bank

.ends bias2

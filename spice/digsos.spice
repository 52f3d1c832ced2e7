* ============================================================================
* digsos.spice              DIGSOS second-order section
* ============================================================================

* One sos_core on the bias macro. Both are drawn, and so is the wiring
* between them: the section is simulated from the extraction of the drawn
* digsos, which carries the loads of every run.

.subckt digsos in lp bp if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss

xbias    if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 tail1 tail2 tailq vdd vss
+        bias
xcore    in lp bp tail1 tail2 tailq vdd vss       sos_core

.ends digsos

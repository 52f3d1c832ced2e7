* ============================================================================
* digsos.spice              DIGSOS second-order section
* ============================================================================

.subckt digsos in lp bp if iq trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss

* bias chain with its trim lines
xbias    if iq f_sink q_sink trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vdd vss
+        bias_ref
xtails   vdd f_sink q_sink tail1 tail2 tailq      tail_bank

* integrators
xint1    in bp tail1 vdd vss                      follower_integrator
xint2    bp lp tail2 vdd vss                      follower_integrator

* Q feedback, positive: pushes G3*(bp - lp) into bp
xotaq    bp lp bp tailq vdd vss                   wide_ota_q

* wire loads between blocks
* Estimated as 80 um of Metal2 at about 0.1 fF/um for each signal run
* across the core, and 40 um for the bias runs inside the mirror row.
xwbp     bp     vss  cparasitic c=8f
xwlp     lp     vss  cparasitic c=8f
xwin     in     vss  cparasitic c=4f
xwfs     f_sink vss  cparasitic c=4f
xwqs     q_sink vss  cparasitic c=4f
xwt1     tail1  vss  cparasitic c=4f
xwt2     tail2  vss  cparasitic c=4f
xwtq     tailq  vss  cparasitic c=4f

.ends digsos

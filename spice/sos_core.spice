* ============================================================================
* sos_core.spice            the section's signal path: two integrators, OTAQ
* ============================================================================

* The three tails come in as pins from the bias macro, so that one bias can
* feed this core alone (digsos) or two cores in cascade (band4). Each
* follower-integrator is written out as its OTA and node capacitor, as in
* spice/follower_integrator.spice, so that the drawn macro matches this
* file device for device.

.subckt sos_core in lp bp tail1 tail2 tailq vdd vss

* first integrator, IN to BP
xota1    in       bp       bp       tail1    vdd      vss      wide_ota
xcap1    bp       vdd      vss                                  node_cap

* second integrator, BP to LP
xota2    bp       lp       lp       tail2    vdd      vss      wide_ota
xcap2    lp       vdd      vss                                  node_cap

* Q feedback, positive: pushes G3*(bp - lp) into bp
xotaq    bp       lp       bp       tailq    vdd      vss      wide_ota_q

.ends sos_core

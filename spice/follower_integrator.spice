* ============================================================================
* follower_integrator.spice  OTA follower on a split node capacitor
* ============================================================================

.subckt follower_integrator in out tail vdd vss

xota     in       out      out      tail     vdd      vss      wide_ota
xcap     out      vdd      vss                                  node_cap

.ends follower_integrator

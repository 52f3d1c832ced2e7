* ============================================================================
* follower_integrator.spice  wide-range OTA follower with split node capacitor
* ============================================================================

.subckt follower_integrator in out tail vdd vss

* follower
xota     in       out      out      tail     vdd      vss      wide_ota

* node capacitor, 5 pF to each rail
* Each half is four 1.25 pF units of one size (28.82 um square, perimeter
* included), so that both integrators can share one common-centroid array.
* The top plate is always the signal, so the Metal5 bottom plate and its
* substrate parasitic sit on a rail.
xcvdd1   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd2   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd3   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd4   out      vdd      cap_cmim w=28.82u l=28.82u
xcvss1   out      vss      cap_cmim w=28.82u l=28.82u
xcvss2   out      vss      cap_cmim w=28.82u l=28.82u
xcvss3   out      vss      cap_cmim w=28.82u l=28.82u
xcvss4   out      vss      cap_cmim w=28.82u l=28.82u

.ends follower_integrator

* ============================================================================
* node_cap.spice            split 10 pF integrator node capacitor
* ============================================================================

.subckt node_cap out vdd vss

* Eight 1.25 pF units of one size (28.82 um square, perimeter included), so
* that the drawn array is common-centroid. The signal is always on the top
* plate, which keeps the Metal5 bottom plate and its substrate parasitic on
* a rail.

* half to VDD
xcvdd1   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd2   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd3   out      vdd      cap_cmim w=28.82u l=28.82u
xcvdd4   out      vdd      cap_cmim w=28.82u l=28.82u

* half to VSS
xcvss1   out      vss      cap_cmim w=28.82u l=28.82u
xcvss2   out      vss      cap_cmim w=28.82u l=28.82u
xcvss3   out      vss      cap_cmim w=28.82u l=28.82u
xcvss4   out      vss      cap_cmim w=28.82u l=28.82u

.ends node_cap

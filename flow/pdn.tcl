# ============================================================================
# pdn.tcl                   supply grid of the trim register
# ============================================================================

# The platform's grid stops with PDN-0185 on a core this small, because its
# TopMetal straps need about 54 um of width and its rings a 17.5 um margin.
# Metal1 rails with Metal4 straps serve instead, and the straps are the
# block's supply pins.

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails and straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -spacing {7.32} \
  -pitch {16.32} -offset {3.84}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}

# ============================================================================
# pre_floorplan.tcl         keep the resizer off the trim lines
# ============================================================================

# Every trim line must stay a bare flip-flop output, so that no glitch from a
# buffer or gate reaches the mirrors. The flag travels in the ODB to the
# later stages, where repair_design and repair_timing would otherwise buffer
# these nets.
set_dont_touch [get_nets {trim[*] trimb[*]}]

# ============================================================================
# corners.tcl               worst slack and leakage by Liberty corner
# ============================================================================

# One line per corner and figure, slack in ns and leakage in W
proc write_corner_report { path corners } {
  set report [open $path w]
  foreach corner $corners {
    set scene [sta::find_scene $corner]
    lassign [sta::design_power $scene] internal switching leakage total
    puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack -max -corner $corner]]
    puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack -min -corner $corner]]
    puts $report [format "%s leakage_w %.6e" $corner $leakage]
  }
  close $report
}

# Inside the final report the flow's own corners are loaded. Run alone, the
# script opens the final design at the typical corner, which CORNERS leaves out.
if { [[ord::get_db] getChip] != "NULL" } {
  write_corner_report $::env(REPORTS_DIR)/6_corners.rpt $::env(CORNERS)
} else {
  define_corners typ
  foreach library $::env(TYP_LIB_FILES) {
    read_liberty -corner typ $library
  }
  read_db $::env(RESULTS_DIR)/6_final.odb
  read_sdc $::env(RESULTS_DIR)/6_final.sdc
  source $::env(PLATFORM_DIR)/setRC.tcl
  read_spef $::env(RESULTS_DIR)/6_final.spef
  set_propagated_clock [all_clocks]
  write_corner_report $::env(REPORTS_DIR)/6_corners_typ.rpt typ
}

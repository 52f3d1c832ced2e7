# ============================================================================
# pins.tcl                  port edges of trim_ctrl
# ============================================================================

# Tester side
set_io_pin_constraint -group -order -region left:* -pin_names {
  clk rst_n load code[3] code[2] code[1] code[0]
}

# bias_ref side, each trim line beside its complement
set_io_pin_constraint -group -order -region right:* -pin_names {
  trim[3] trimb[3] trim[2] trimb[2] trim[1] trimb[1] trim[0] trimb[0]
}

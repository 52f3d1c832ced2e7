# ============================================================================
# constraint.sdc            trim_ctrl load clock and port budgets
# ============================================================================

current_design trim_ctrl

# ----------------------------------------------------------------------------
# Load clock
# ----------------------------------------------------------------------------

# clk only strobes a code in at test, so a 50 MHz tester clock is ample.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set controls [get_ports {load code[*]}]
set reset    [get_ports rst_n]
set lines    [get_ports {trim[*] trimb[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk load code[*] rst_n}]
set_load 0.010 $lines
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The tester changes load and code within 4 ns of its clock edge and holds
# them until the next one.
set_input_delay {*}$outside -max 4.0 $controls
set_input_delay {*}$outside -min 0.0 $controls

# rst_n clears the flip-flops asynchronously, but the tester releases it on
# its clock edge like the data, so recovery and removal are timed to clk.
set_input_delay {*}$outside -max 4.0 $reset
set_input_delay {*}$outside -min 0.0 $reset

# Nothing samples the lines on clk and the mirrors settle over microseconds.
# The budget only bounds when all eight lines hold the new code.
set_output_delay {*}$outside -max 4.0 $lines
set_output_delay {*}$outside -min 0.0 $lines

# ---------------------------------------------------------------------------
# constraint.sdc  clock, port budgets and derates of trim_sar
# ---------------------------------------------------------------------------

current_design trim_sar

# The stock flow takes ABC's target from the first 'set clk_period' line.
set clk_period 20.0
set io_budget  [expr {0.2 * $clk_period}]
set io_hold    0.2

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Budgets count from the mean clock arrival at the registers once the tree
# is built, and from the ideal edge before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min $io_hold   $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0        $outputs

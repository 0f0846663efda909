###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_sar
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {trim[5]$_DFFE_PN1P_/CLK}] [get_ports {start}]
set_load -pin_load 0.0100 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_fanout 8.0000 [current_design]

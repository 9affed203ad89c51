# Test input of tests/test_flow.py: 6_final.sdc from a run of flow/run_flow.sh, the I/O delays and loads cut
###############################################################################
# Created by write_sdc
###############################################################################
current_design column_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 78.1250 [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 39.0625 -clock [get_clocks {clk}] -min -add_delay [get_ports {D0}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

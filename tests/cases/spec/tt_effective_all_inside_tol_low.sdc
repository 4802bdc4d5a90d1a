# tests/cases/spec: OpenSTA write_sdc form, every figure and every derate variant 0.9 x the tolerance under the spec: must pass
###############################################################################
# Created by write_sdc
###############################################################################
current_design shiftreg16
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 9.9991 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.99991 -clock [get_clocks {clk}] -add_delay [get_ports {d}]
set_input_delay 0.99991 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {d}]
set_output_delay 0.99991 -clock [get_clocks {clk}] -add_delay [get_ports {q}]
set_output_delay 0.99991 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {q}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0049991 [get_ports {q}]
set_input_transition 0.1499865 [get_ports {clk}]
set_input_transition 0.199982 [get_ports {d}]
set_timing_derate -cell_delay -early -clock 0.9499145
set_timing_derate -cell_delay -early -data 0.9499145
set_timing_derate -net_delay -early -clock 0.9499145
set_timing_derate -net_delay -early -data 0.9499145
set_timing_derate -cell_delay -late -clock 1.0499055
set_timing_derate -cell_delay -late -data 1.0499055
set_timing_derate -net_delay -late -clock 1.0499055
set_timing_derate -net_delay -late -data 1.0499055
set_timing_derate -cell_check -early 0.99991
set_timing_derate -cell_check -late 0.99991
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.499865 [current_design]
set_max_capacitance 0.28097471 [current_design]
set_max_fanout 19.9982 [current_design]

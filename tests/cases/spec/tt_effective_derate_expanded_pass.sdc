# tests/cases/spec: OpenSTA write_sdc form with every derate variant written out, all at the spec: must pass
###############################################################################
# Created by write_sdc
###############################################################################
current_design shiftreg16
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {d}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {q}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {q}]
set_input_transition 0.1500 [get_ports {clk}]
set_input_transition 0.2000 [get_ports {d}]
set_timing_derate -cell_delay -early -clock 0.9500
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early -clock 0.9500
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -cell_delay -late -clock 1.0500
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -cell_check -early 1.0000
set_timing_derate -cell_check -late 1.0000
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.5000 [current_design]
set_max_capacitance 0.2810 [current_design]
set_max_fanout 20.0000 [current_design]

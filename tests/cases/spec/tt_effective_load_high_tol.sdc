# tests/cases/spec: OpenSTA write_sdc form, output load 0.0050011 pF: 1.1 x the tolerance's 1e-6 floor over 0.005: must fail on sdc.output_load_pf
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
set_load -pin_load 0.0050011 [get_ports {q}]
set_input_transition 0.1500 [get_ports {clk}]
set_input_transition 0.2000 [get_ports {d}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.5000 [current_design]
set_max_capacitance 0.2810 [current_design]
set_max_fanout 20.0000 [current_design]

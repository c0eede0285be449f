# sr8 timing constraints. Every number is the written spec's (spec/corners.tcl: sdc, derates,
# limits); tests/t_51_spec.tcl parses this file and compares. Units: ns, pF (the Liberty units).
current_design sr8

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_input_delay 0.40 -clock clk [get_ports din]
set_output_delay 0.40 -clock clk [get_ports dout]
set_input_transition 0.10 [all_inputs]
set_load 0.010 [all_outputs]

# on-chip variation: late paths 5 % slower, early paths 5 % faster, cells and wires alike
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

set_max_transition 0.50 [current_design]
set_max_capacitance 0.20 [current_design]
set_max_fanout 16 [current_design]

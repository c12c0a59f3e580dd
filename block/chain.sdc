# block SDC: written by lurdet.flow.sdc from tech/spec.yaml, do not edit (ns, pF)
# both clock edges launch and capture (double-edge flops): delays on each edge
create_clock -name clk -period 10.000 [get_ports CLK]
set_clock_uncertainty 0.100 [get_clocks clk]
set_input_delay 1.000 -clock clk [all_inputs -no_clocks]
set_input_delay 1.000 -clock clk -clock_fall -add_delay [all_inputs -no_clocks]
set_output_delay 1.000 -clock clk [all_outputs]
set_output_delay 1.000 -clock clk -clock_fall -add_delay [all_outputs]
set_input_transition 0.200 [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early -cell_delay 0.950
set_timing_derate -late -cell_delay 1.050
set_max_transition 2.500 [current_design]
set_max_fanout 8 [current_design]

create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [get_ports y]

set_input_delay 0.1 -clock virtual_clock [all_inputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [get_ports y]

# Boundary conditions of iso_boundary, in the library's units (ns, pF)
create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.005 [get_ports {data[*] active}]
set_load 0.1 [get_ports clk_iso]

set_input_transition 0.05 [all_inputs]
set_load 0.01 [get_ports y]
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 [all_inputs]

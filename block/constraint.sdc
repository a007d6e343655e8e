# No register in the block: a virtual clock times the in -> out path through the eight inverters.
current_design inv_chain
create_clock -name vclk -period 10.0
set_input_delay 1.0 -clock vclk [get_ports in]
set_output_delay 1.0 -clock vclk [get_ports out]
set_load 0.005 [get_ports out]
set_input_transition 0.1 [get_ports in]

# SWALT test block constraints. The values are the contract of ../shared/spec/swalt.toml ([sdc], [derate],
# [limits]); tests/test_spec.py compares what OpenSTA makes of this file with that spec.
# Units: ns, pF (those of our Liberty).
current_design inv_chain

# No register in the block: a virtual clock times the in -> out path through the eight inverters.
create_clock -name vclk -period 20.0
set_clock_uncertainty 0.10 [get_clocks vclk]

set_input_delay 4.0 -clock vclk [all_inputs]
set_output_delay 4.0 -clock vclk [all_outputs]
set_input_transition 0.20 [all_inputs]
set_load 0.010 [all_outputs]

# On-chip variation: late paths slower, early paths faster, on cell and on net delays.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Design rule limits for every pin and port (the Liberty carries the same as default_max_*).
set_max_transition 1.5 [current_design]
set_max_capacitance 0.10 [current_design]
set_max_fanout 8 [current_design]

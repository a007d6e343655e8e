# SWALT first5 block constraints: the logic region's ports carry the contract of
# ../shared/spec/swalt.toml ([sdc], [derate], [limits]); tests/test_spec.py compares what OpenSTA
# makes of this file with that spec. Units: ns, pF (those of our Liberty).
#
# The DUT ports (k5_a k5_x k1_a k1_x st6_a st6_y inv_a inv_y) are not timed: the DUTs run on
# VDD_DUT, tens of millivolts to 0.4 V, which no block corner describes (each block corner's Liberty
# holds the cells at 1.6 to 1.95 V, where tist_k5 and tist_k1 are dont_use and have no arc). They get
# no clock, external delay, transition or load here; STA reports them as unconstrained and
# block/scripts/sta_check.py requires exactly these as the unconstrained ports.
current_design swalt_first5

# No register in the block: a virtual clock times the in -> out path through the eight inverters.
create_clock -name vclk -period 20.0
set_clock_uncertainty 0.10 [get_clocks vclk]

set_input_delay 4.0 -clock vclk [get_ports in]
set_output_delay 4.0 -clock vclk [get_ports out]
set_input_transition 0.20 [get_ports in]
set_load 0.010 [get_ports out]

# On-chip variation: late paths slower, early paths faster, on cell and on net delays.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Design rule limits for every pin and port (the Liberty carries the same as default_max_*).
set_max_transition 1.5 [current_design]
set_max_capacitance 0.10 [current_design]
set_max_fanout 8 [current_design]

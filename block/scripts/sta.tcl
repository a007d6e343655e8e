# OpenSTA on the routed block: our Liberty, the flow's netlist, SDC and SPEF.
set res $::env(SWALT_RES)
read_liberty $::env(SWALT_LIB)
read_verilog $res/6_final.v
link_design inv_chain
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
puts "SWALT_CHECK_TYPES_BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "SWALT_CHECK_TYPES_END"
set p [lindex [find_timing_paths -from [get_ports in] -to [get_ports out] -path_delay max] 0]
puts "SWALT_ARRIVAL_NS=[format %.4f [expr {[$p data_arrival_time] * 1e9}]]"
puts "SWALT_SLACK_NS=[format %.4f [get_property $p slack]]"
puts "SWALT_WORST_SLACK_NS=[format %.4f [sta::worst_slack -max]]"
puts "SWALT_TNS_NS=[format %.4f [sta::total_negative_slack -max]]"

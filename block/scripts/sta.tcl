# OpenSTA on the routed block at one corner: that corner's Liberty, the flow's netlist, the block's SDC
# and the SPEF extracted with that corner's OpenRCX rules (rcx.tcl).
# env: SWALT_TOP SWALT_LIB SWALT_NETLIST SWALT_SDC SWALT_SPEF
#
# Prints the checks that sta_check.py judges, then the readout: what OpenSTA holds after read_sdc,
# taken from its Tcl API and its reports (never from the SDC text). `SWALT_READ key=value` lines are
# API values; `SWALT_REPORT_BEGIN/END name` wrap reports that sta_check.py reads.
#
# A block may leave ports untimed (the first5 block's DUT ports, on a supply no block corner describes):
# OpenSTA's check_setup names every port without an external delay and every unconstrained endpoint;
# sta_check.py holds that list to the ports the block's rule says are untimed. The readout of delays,
# transitions and loads covers the other ports, the timed ones.
read_liberty $::env(SWALT_LIB)
read_verilog $::env(SWALT_NETLIST)
link_design $::env(SWALT_TOP)
read_sdc $::env(SWALT_SDC)
read_spef $::env(SWALT_SPEF)

proc out {key value} { puts "SWALT_READ $key=$value" }
proc begin {name} { puts "SWALT_REPORT_BEGIN $name" }
proc end {name} { puts "SWALT_REPORT_END $name" }
proc names {objs} { set l {}; foreach o $objs { lappend l [get_full_name $o] }; return [join $l ,] }

# ---- the checks
begin annotation
report_parasitic_annotation
end annotation
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
begin violators
report_check_types -max_slew -max_capacitance -max_fanout -violators
end violators
# No constrained path (an SDC that times nothing): no arrival, which sta_check.py fails.
set p [lindex [find_timing_paths -path_delay max] 0]
if { $p ne "" } { out ARRIVAL_NS [format %.6f [sta::time_sta_ui [$p data_arrival_time]]] }
out WORST_SLACK_MAX_NS [format %.6f [sta::worst_slack -max]]
out WORST_SLACK_MIN_NS [format %.6f [sta::worst_slack -min]]
out TNS_MAX_NS [format %.6f [sta::total_negative_slack -max]]
# What OpenSTA finds untimed, in its own words (all of check_setup's checks: a loop, a register without
# clock, a port without external delay, an unconstrained endpoint). Captured, so that the ports it names
# are left out of the readout below; sta_check.py parses the same text.
sta::redirect_string_begin
check_setup -verbose
set untimed_text [sta::redirect_string_end]
if { $untimed_text ne "" && [string index $untimed_text end] ne "\n" } { append untimed_text "\n" }
begin untimed
puts -nonewline $untimed_text
end untimed
set untimed {}
foreach line [split $untimed_text "\n"] {
  if { [regexp {^\s+(\S+)\s*$} $line -> name] } { lappend untimed $name }
}
proc timed {ports} {
  global untimed
  set l {}
  foreach p $ports { if { [lsearch -exact $untimed [get_full_name $p]] < 0 } { lappend l $p } }
  return $l
}
# How OpenSTA treats each untimed input: the longest path from it (none, or ending at a cell without
# an arc, or an unconstrained path to an output).
foreach port [all_inputs] {
  set n [get_full_name $port]
  if { [lsearch -exact $untimed $n] < 0 } { continue }
  begin untimed_path.$n
  report_checks -unconstrained -path_delay max -from $port -digits 6
  end untimed_path.$n
}
# Every pin's limit and value (not only the worst): the readout and the gates' figures.
begin limits
report_check_types -max_slew -max_capacitance -max_fanout -verbose -max_count 1000000 -digits 6
end limits

# ---- readout: libraries, clocks, ports
foreach lib [get_libs *] {
  set oc [$lib default_operating_conditions]
  out LIBRARY [get_name $lib]
  out LIBRARY_FILE [get_property $lib filename]
  out LIBRARY_PROCESS [$oc process]
  out LIBRARY_TEMPERATURE [$oc temperature]
  out LIBRARY_VOLTAGE [$oc voltage]
}
out SPEF_FILE $::env(SWALT_SPEF)
out PORTS [names [concat [all_inputs] [all_outputs]]]
set ins [timed [all_inputs]]
set outs [timed [all_outputs]]
begin wire_out
foreach port $outs { report_net -digits 6 [get_full_name $port] }
end wire_out
foreach clk [all_clocks] {
  out CLOCK [get_name $clk]
  out CLOCK_PERIOD.[get_name $clk] [get_property $clk period]
  out CLOCK_VIRTUAL.[get_name $clk] [get_property $clk is_virtual]
}
out INPUTS [names $ins]
out OUTPUTS [names $outs]
foreach port $ins {
  set n [get_full_name $port]
  foreach mm {max min} {
    foreach rf {rise fall} {
      out INPUT_TRANSITION.$n.${mm}_$rf [get_property $port slew_${mm}_$rf]
      # The path from the port shows the external delay OpenSTA applies there.
      begin input_delay.$n.${mm}_$rf
      report_checks -path_delay $mm -${rf}_from $port -format full_clock_expanded -digits 6
      end input_delay.$n.${mm}_$rf
    }
  }
}
foreach port $outs {
  set n [get_full_name $port]
  foreach mm {max min} {
    out OUTPUT_LOAD_PF.$n.$mm [sta::capacitance_sta_ui [sta::port_ext_pin_cap $port $mm]]
    foreach rf {rise fall} {
      # Output external delay and clock uncertainty (setup on max paths, hold on min paths).
      begin output_delay.$n.${mm}_$rf
      report_checks -path_delay $mm -${rf}_to $port -format full_clock_expanded -digits 6
      end output_delay.$n.${mm}_$rf
    }
  }
}

# ---- readout: derates. Last, since it changes the timing: one cell arc and the net it drives get an
# assigned delay of exactly 1 ns; the delay OpenSTA then puts on the path is 1 ns times its derate.
set probe {}
foreach inst [get_cells *] {
  set y [get_pins -quiet [get_full_name $inst]/Y]
  set a [get_pins -quiet [get_full_name $inst]/A]
  if { $y eq "" || $a eq "" } { continue }
  foreach load [get_pins -quiet -of_objects [get_nets -of_objects $y] -filter "direction == input"] {
    set probe [list $a $y $load]
    break
  }
  if { $probe ne "" } { break }
}
if { $probe eq "" } { error "SWALT: no cell arc driving another cell found for the derate probe" }
lassign $probe a y load
out DERATE_PROBE [names $probe]
set_assigned_delay -cell -from $a -to $y 1.0
set_assigned_delay -net -from $y -to $load 1.0
foreach mm {max min} {
  foreach rf {rise fall} {
    begin derate.${mm}_$rf
    report_checks -path_delay $mm -${rf}_through $y -fields {input_pins} -digits 6
    end derate.${mm}_$rf
  }
}
puts "SWALT_STA_DONE"

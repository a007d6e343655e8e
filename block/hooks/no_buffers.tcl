# SWALT flow hook (PRE_RESIZE / PRE_REPAIR_TIMING_POST_PLACE / PRE_CTS / PRE_GLOBAL_ROUTE).
# The SWALT library has no buffer and one size of inverter, so OpenROAD's resizer has nothing to
# insert or swap and stops with RSZ-0022 ("no buffers found"). These steps only optimise; they check
# nothing. Timing and slew/capacitance limits are still measured and reported by OpenSTA
# (block/scripts/sta.tcl), where a violation fails the block's test.
if { [info commands swalt_orig_repair_timing] eq "" } {
  rename repair_timing swalt_orig_repair_timing
  proc repair_timing { args } {
    puts "SWALT: repair_timing $args skipped (no buffer or alternative size in the library)"
  }
  rename repair_design swalt_orig_repair_design
  proc repair_design { args } {
    puts "SWALT: repair_design $args skipped (no buffer or alternative size in the library)"
  }
}
# The block has only a virtual clock (no clock net): there is no tree to build, and the library
# has no clock buffer. A design with a real clock stops here with an error instead.
if { [info commands swalt_orig_cts] eq "" } {
  rename clock_tree_synthesis swalt_orig_cts
  proc clock_tree_synthesis { args } {
    foreach clk [all_clocks] {
      if { [llength [get_property $clk sources]] > 0 } {
        error "SWALT: clock [get_name $clk] has a source, but the library has no clock buffer"
      }
    }
    puts "SWALT: clock_tree_synthesis skipped (only virtual clocks)"
  }
}

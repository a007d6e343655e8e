# SWALT first5: supply pins by place. A cell of the DUT region (a member, or any cell placed inside
# its box: taps, fillers) takes VDD_DUT on VPWR and VPB; every other cell VPWR; all take VGND on VGND
# and VNB. global_connect's region rules reach only the region's members, and its catch-all rule never
# moves a pin once connected, so the pins are set here, after each step that adds or places cells.
proc swalt_connect_supplies {} {
  set block [ord::get_db_block]
  set region [$block findRegion DUT]
  if {$region eq "NULL"} { error "SWALT: no DUT region" }
  foreach net {VPWR VDD_DUT VGND} type {POWER POWER GROUND} {
    if {[$block findNet $net] eq "NULL"} {
      set n [odb::dbNet_create $block $net]
      $n setSpecial
      $n setSigType $type
    }
  }
  set counts [dict create VPWR 0 VDD_DUT 0]
  foreach inst [$block getInsts] {
    set dut [expr {[$inst getRegion] ne "NULL"}]
    if {!$dut && [$inst isPlaced]} {
      set ib [$inst getBBox]
      foreach b [$region getBoundaries] {
        if {[$ib xMin] >= [$b xMin] && [$ib xMax] <= [$b xMax] && [$ib yMin] >= [$b yMin]
            && [$ib yMax] <= [$b yMax]} {
          set dut 1
        }
      }
    }
    set pwr [expr {$dut ? "VDD_DUT" : "VPWR"}]
    foreach pin {VPWR VPB VGND VNB} net [list $pwr $pwr VGND VGND] {
      set it [$inst findITerm $pin]
      if {$it ne "NULL"} {
        $it disconnect
        $it connect [$block findNet $net]
      }
    }
    dict incr counts $pwr
  }
  puts "SWALT: supplies connected: [dict get $counts VPWR] cells on VPWR, [dict get $counts VDD_DUT] on VDD_DUT"
}

# SWALT first5, POST_PDN: one VGND. Each grid's straps stop at its domain's edge, so the DUT grid's VGND
# straps end one metal space above the core grid's: each pair, same x and width, is joined across the
# gap by a met4 box on VGND. Without it the DUT rows' VGND would reach the core's only through the pins.
set block [ord::get_db_block]
set net [$block findNet VGND]
set m4 [[ord::get_db_tech] findLayer met4]
set boxes {}
foreach sw [$net getSWires] {
  foreach b [$sw getWires] {
    if {![$b isVia] && [$b getTechLayer] eq $m4} {
      lappend boxes [list [$b xMin] [$b yMin] [$b xMax] [$b yMax] $sw]
    }
  }
}
set row_h [expr {round($::env(SWALT_ROW_H) * [$block getDefUnits])}]
set joined 0
foreach lo $boxes {
  lassign $lo ax0 ay0 ax1 ay1 sw
  foreach hi $boxes {
    lassign $hi bx0 by0 bx1 by1
    if {$ax0 == $bx0 && $ax1 == $bx1 && $ay1 < $by0 && $by0 - $ay1 < $row_h} {
      odb::dbSBox_create $sw $m4 $ax0 $ay1 $ax1 $by0 STRIPE
      incr joined
    }
  }
}
if {$joined == 0} { error "SWALT: no DUT VGND strap faces a core VGND strap: VGND would be two nets" }
puts "SWALT: $joined VGND strap pair(s) joined across the empty row"

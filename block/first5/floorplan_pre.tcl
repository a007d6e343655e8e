# SWALT first5, PRE_FLOORPLAN: before ORFS's floorplan step removes buffers and dead logic.
# Every instance is instantiated in the Verilog, and tist_k5 / tist_k1 are buffers to remove_buffers
# (function A): none may be removed or resized, so all are dont_touch until floorplan_post.tcl.
set_dont_touch [get_cells *]
# The DUT voltage domain over the DUT rows (SWALT_DUT_ROW0 .. + SWALT_DUT_ROWS - 1, counted from the
# core's bottom row), made before the rows so that floorplan_post.tcl's make_rows leaves the gap.
lassign $::env(SWALT_CORE_AREA) x0 y0 x1 y1
set h $::env(SWALT_ROW_H)
set ya [expr {$y0 + $::env(SWALT_DUT_ROW0) * $h}]
set yb [expr {$ya + $::env(SWALT_DUT_ROWS) * $h}]
if {$yb > $y1 + 1e-6 || $::env(SWALT_DUT_ROW0) < 3} {
  error "SWALT: DUT rows $::env(SWALT_DUT_ROW0)+$::env(SWALT_DUT_ROWS) do not fit above two logic rows and the empty row"
}
create_voltage_domain DUT -area [list $x0 $ya $x1 $yb]

# SWALT first5, POST_FLOORPLAN: the rows of the two supplies, and the DUTs in their region.
# initialize_floorplan ran before the domain took part; make_rows again, with a gap of one row around
# the DUT domain: the row below the DUT rows stays empty. That empty row parts the two supplies: the DUT
# rows' lowest rail is VDD_DUT and the row below would bring its VPWR rail onto it, and each grid's met4
# straps stop at their domain's edge, so VPWR and VDD_DUT straps never meet end to end.
set block [ord::get_db_block]
foreach r [$block getRows] { odb::dbRow_destroy $r }
make_rows -core_area $::env(SWALT_CORE_AREA) -site $::env(PLACE_SITE) -gap $::env(SWALT_ROW_H)
set region [$block findRegion DUT]
set group [$block findGroup DUT]
if {$region eq "NULL" || $group eq "NULL"} { error "SWALT: no DUT voltage domain" }
# global_place reads the group, detailed_place and the DEF the region: the DUTs join both.
foreach name $::env(SWALT_DUT_INSTANCES) {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} { error "SWALT: no DUT instance $name" }
  $region addInst $inst
  $group addInst $inst
}
# remove_buffers has run; global_connect skips dont_touch instances, so the mark goes now.
unset_dont_touch [get_cells *]

# Deliberate test bug (tests/test_first5.py): a row in the empty row between the supplies;
# block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set r [lindex [$block getRows] 0]
foreach row [$block getRows] { if {[$row getName] eq "ROW_1"} { set r $row } }
set site [$r getSite]
set y [expr {[lindex [$r getOrigin] 1] + [$site getHeight]}]
odb::dbRow_create $block ROW_2 $site [lindex [$r getOrigin] 0] $y R0 HORIZONTAL [$r getSiteCount] [$site getWidth]

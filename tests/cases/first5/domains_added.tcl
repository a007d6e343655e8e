# Deliberate test bug (tests/test_first5.py): an inverter the Verilog does not have, placed where u0
# is, as a buffer insertion would; block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set i [odb::dbInst_create $block [[ord::get_db] findMaster swalt_inv_1] extra_inv]
set u [$block findInst u0]
$i setLocation [lindex [$u getLocation] 0] [lindex [$u getLocation] 1]
$i setPlacementStatus PLACED
foreach p {VPWR VPB} { [$i findITerm $p] connect [$block findNet VPWR] }
foreach p {VGND VNB} { [$i findITerm $p] connect [$block findNet VGND] }

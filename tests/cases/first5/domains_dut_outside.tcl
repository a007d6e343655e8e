# Deliberate test bug (tests/test_first5.py): dut_inv moved onto a logic row (where u0 is), its supply
# pins moved with it to VPWR; block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set i [$block findInst dut_inv]
set u [$block findInst u0]
$i setLocation [lindex [$u getLocation] 0] [lindex [$u getLocation] 1]
$i setOrient [$u getOrient]
foreach p {VPWR VPB} { set it [$i findITerm $p]; $it disconnect; $it connect [$block findNet VPWR] }

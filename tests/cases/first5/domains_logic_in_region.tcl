# Deliberate test bug (tests/test_first5.py): a logic inverter (u3) moved into a DUT row, its supply
# pins moved with it to VDD_DUT (so only the place is wrong); block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set i [$block findInst u3]
set d [$block findInst dut_k5]
$i setLocation [lindex [$d getLocation] 0] [lindex [$d getLocation] 1]
$i setOrient [$d getOrient]
foreach p {VPWR VPB} { set it [$i findITerm $p]; $it disconnect; $it connect [$block findNet VDD_DUT] }

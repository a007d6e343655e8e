# Deliberate test bug (tests/test_first5.py): a DUT's supply pins moved to the logic supply.
# dut_k5's VPWR and VPB on VPWR instead of VDD_DUT; block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set i [$block findInst dut_k5]
foreach p {VPWR VPB} { set it [$i findITerm $p]; $it disconnect; $it connect [$block findNet VPWR] }

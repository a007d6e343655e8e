# Deliberate test bug (tests/test_first5.py): dut_st6's VGND on VDD_DUT; block/scripts/domains.py must
# fail the copy.
set block [ord::get_db_block]
set it [[$block findInst dut_st6] findITerm VGND]
$it disconnect
$it connect [$block findNet VDD_DUT]

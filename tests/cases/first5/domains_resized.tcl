# Deliberate test bug (tests/test_first5.py): u0 swapped to another master with the same pins
# (swalt_st6, an inverter to the resizer); block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
if {![[$block findInst u0] swapMaster [[ord::get_db] findMaster swalt_st6]]} { error "swapMaster refused" }

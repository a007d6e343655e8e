# Deliberate test bug (tests/test_first5.py): one inverter of the chain (u5) removed, as dead logic
# removal would; block/scripts/domains.py must fail the copy.
odb::dbInst_destroy [[ord::get_db_block] findInst u5]

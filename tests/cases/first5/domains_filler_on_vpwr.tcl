# Deliberate test bug (tests/test_first5.py): one filler tap of a DUT row on the logic supply, every
# other cell as built; block/scripts/domains.py must fail the copy.
set block [ord::get_db_block]
set n 0
foreach i [$block getInsts] {
  if {[string match FILLER_4_* [$i getName]]} {
    set it [$i findITerm VPWR]; $it disconnect; $it connect [$block findNet VPWR]
    puts "SWALT_EDITED [$i getName]"
    break
  }
}

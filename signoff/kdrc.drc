# SWALT KLayout DRC of one top in one KLayout start: the kit deck sky130A_mr.drc, then our extra.drc,
# each whole, in turn, on its own source and into its own report (a KLayout start costs about 4 s,
# which two starts an arrangement paid twice). `report` of the second deck writes the first one's
# report before it opens its own; the end of this script writes the second.
#   klayout -b -r kdrc.drc -rd kit_deck=DECK -rd extra_deck=extra.drc -rd report=KIT.lyrdb
#           -rd extra_report=EXTRA.lyrdb + the -rd both decks read (input, top_cell, feol, beol,
#           offgrid, thr, difftap8, licon5a)
[$kit_deck, $extra_deck, $report, $extra_report].each { |v| v.to_s != "" or raise "kdrc.drc: -rd kit_deck/extra_deck/report/extra_report missing" }
instance_eval(File.read($kit_deck), $kit_deck)
$report = $extra_report
instance_eval(File.read($extra_deck), $extra_deck)

# SWALT supplement to the kit's KLayout deck (sky130A_mr.drc), run on the same GDS right after it.
# The kit deck has no rule for these two, so without this only Magic would check them:
#   difftap.8  nwell enclosure of p+ diffusion (diff and psdm)
#   licon.5a   diffusion enclosure of a diffusion contact
# Values come from rules/sky130_swalt.rules through -rd (klayout_drc.py passes them); nothing is
# retyped here. klayout_drc.py runs it through kdrc.drc, in the KLayout start of the kit deck. Alone:
#   klayout -b -r extra.drc -rd input=ABS.gds -rd top_cell=CELL -rd report=ABS.lyrdb
#                    -rd difftap8=UM -rd licon5a=UM
source($input, $top_cell)
report("SWALT supplement to sky130A_mr.drc", $report)
deep
threads(1)

[$difftap8, $licon5a].each { |v| v.to_s =~ /\A[0-9.]+\z/ or raise "rule value missing (-rd difftap8/licon5a)" }

nwell = polygons(64, 20)
diff  = polygons(65, 20)
psdm  = polygons(94, 20)
licon = polygons(66, 44)

pdiff = diff.and(psdm)
nwell.enclosing(pdiff, $difftap8.to_f, euclidian).output("difftap.8", "difftap.8 : min. nwell enclosure of p+ diff : #{$difftap8} um")
pdiff.not(nwell).output("difftap.8", "difftap.8 : p+ diff outside nwell")

dcon = licon.interacting(diff)
diff.enclosing(dcon, $licon5a.to_f, euclidian).output("licon.5a", "licon.5a : min. diff enclosure of licon : #{$licon5a} um")
dcon.not(diff).output("licon.5a", "licon.5a : licon not inside diff")

# Magic batch: write one GDS per SWALT cell from build/cells/<cell>.mag.
# env: SWALT_MAG_DIR (folder of .mag), SWALT_GDS_DIR (output), SWALT_CELLS (names)
set magdir $::env(SWALT_MAG_DIR)
set outdir $::env(SWALT_GDS_DIR)
addpath $magdir
foreach cell $::env(SWALT_CELLS) {
  if {![file exists $magdir/$cell.mag]} { puts stderr "SWALT: missing $magdir/$cell.mag"; quit -noprompt; exit 1 }
  load $cell -dereference
  gds write $outdir/$cell.gds
  puts "SWALT: wrote $outdir/$cell.gds"
}
quit -noprompt

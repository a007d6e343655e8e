# Magic: write one LEF per cell (full pin shapes: plain `lef write`, never -hide; see TOOL-FACTS).
# Env: SWALT_CELLDIR (the .mag folder), SWALT_CELLS (cell names). Writes <cell>.lef in the current folder.
if {[catch {
  addpath $env(SWALT_CELLDIR)
  foreach c $env(SWALT_CELLS) {
    load $c -dereference
    lef write $c
  }
} err]} {
  puts stderr "lef.tcl: $err"
  exit 1
}
quit -noprompt

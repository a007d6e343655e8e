# Magic: write one LEF per cell (full pin shapes: plain `lef write`, never -hide; see TOOL-FACTS).
# Env: SWALT_CELLDIR (the .mag folder), SWALT_CELLS (cell names). Writes <cell>.lef in the current folder.
# Sign-off's Magic runs read the same .mag files beside this one; a cell another Magic holds is opened
# read-only, and Magic then writes its LEF without the header (VERSION, DIVIDERCHAR, ...): seen when sign-off
# held swalt_inv_1, the first cell, so the library LEF had no header. Reading only, we need no lock.
locking disable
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

# LEF writer for one cell

source layout/tiles.tcl

# Load the cell named by LEF_CELL
lassign [load_for_writing LEF] cell outdir

# Write the abstract
#   -hide covers everything but the pins with obstructions, so that a router keeps off the
#   branch nodes and the capacitor arrays.
lef write $outdir/$cell.lef -hide
quit -noprompt

# GDS writer for one cell

source layout/tiles.tcl

# Load the cell named by GDS_CELL and write it into GDS_OUT
lassign [load_for_writing GDS] cell outdir
gds write $outdir/$cell.gds
quit -noprompt

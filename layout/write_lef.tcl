# LEF writer for one cell

# Read the cell name and the output folder from the environment
set cell $::env(LEF_CELL)
set outdir $::env(LEF_OUT)
addpath mag
addpath build/mag
load $cell
select top cell
file mkdir $outdir

# Write the abstract
#   -hide covers everything but the pins with obstructions, so that a router keeps off the
#   branch nodes and the capacitor arrays.
lef write $outdir/$cell.lef -hide
quit -noprompt

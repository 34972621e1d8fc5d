# GDS writer for one cell

# Read the cell name and the output folder from the environment
set cell $::env(GDS_CELL)
set outdir $::env(GDS_OUT)
addpath mag
addpath build/mag
load $cell
select top cell
file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt

# Ring with a one-unit gap

source layout/tiles.tcl
set ::rings {}
load ring_gap
select top cell
erase *

# Draw a substrate ring and cut one grid unit out of its bottom side
draw_guard_ring ring_gap_sub ptap vss {0 0 10 10} 1.0
box values 5um -1.6um 5.005um -0.9um
erase *

# Write the layout and its ring list
set outdir $::env(CASE_OUT)
file mkdir $outdir
gds write $outdir/ring_gap.gds
ring_list_write $outdir/ring_gap.rings
quit -noprompt

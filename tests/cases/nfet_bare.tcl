# Nfet outside deep n-well

source layout/tiles.tcl
set ::rings {}
load nfet_bare
select top cell
erase *

# Draw one nfet on the substrate inside a closed ring
rect ndiff 2 2 4 4
rect nfetlvt 2.8 2 3.15 4
rect poly 2.8 1.8 3.15 2
rect poly 2.8 4 3.15 4.2
draw_guard_ring nfet_bare_sub ptap vss {0 0 6 6} 0.5

# Write the layout and its ring list
set outdir $::env(CASE_OUT)
file mkdir $outdir
gds write $outdir/nfet_bare.gds
ring_list_write $outdir/nfet_bare.rings
quit -noprompt

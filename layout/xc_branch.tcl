# Branch capacitor array build

source layout/tiles.tcl
addpath mag

# Tile four units, two by two
load xc_branch
select top cell
erase *
set outer [tile_cap_array xc_branch 2 2]
lassign $outer x1 y1 x2 y2

# Label the ports on metal
port_label top m4 [expr {$x2 - 1.0}] 11.5 $x2 13.5 1
port_label bot m3 11.5 $y1 13.5 [expr {$y1 + 1.0}] 2
lassign [lindex $::rings end] name kind net tx1 ty1 tx2 ty2
port_label vss m1 $tx1 [expr {$ty1 + 5.0}] [expr {$tx1 + 0.5}] [expr {$ty1 + 6.0}] 3

# Save the cell and its ring list
save_built xc_branch
quit -noprompt

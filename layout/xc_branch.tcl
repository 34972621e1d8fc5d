# Branch capacitor array build

source layout/tiles.tcl
source layout/pumps.tcl
addpath mag

# Read the branch cell and its array of the pump named by PUMP
set parameters [pump_parameters [pump_name]]
foreach key {branch rows cols} { set $key [dict get $parameters $key] }

# Tile the units, rows by cols
load $branch
select top cell
erase *
set outer [tile_cap_array $branch $rows $cols]
lassign $outer x1 y1 x2 y2

# Label the ports on metal
set mid [dict get [cap_array_geometry $rows $cols] mid]
port_label top m4 [expr {$x2 - 1.0}] [expr {$mid - 1.0}] $x2 [expr {$mid + 1.0}] 1
port_label bot m3 [expr {$mid - 1.0}] $y1 [expr {$mid + 1.0}] [expr {$y1 + 1.0}] 2
lassign [lindex $::rings end] name kind net tx1 ty1 tx2 ty2
port_label vss m1 $tx1 [expr {$ty1 + 5.0}] [expr {$tx1 + 0.5}] [expr {$ty1 + 6.0}] 3

# Save the cell and its ring list
save_built $branch
quit -noprompt

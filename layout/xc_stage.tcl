# Pump stage build

source layout/tiles.tcl
source layout/pumps.tcl
addpath mag
addpath build/mag

# Read the stage, switch and branch cells of the pump named by PUMP
set parameters [pump_parameters [pump_name]]
foreach key {stage switch branch} { set $key [dict get $parameters $key] }

# Tile the two arrays and the switch
#   The b track's metal 2 to the right array starts 2.815 um inside the switch's n-well ring,
#   within the b track, which ends at a fixed distance inside that ring whatever the finger count
#   (layout/xc_switch.tcl): 11.4 um from the origin of xc_switch, tile_stage's own default.
load $stage
select top cell
erase *
set reach_b [expr {[lindex [ring_box $switch ${switch}_nwell] 2] - 2.815}]
lassign [tile_stage $switch $reach_b 2 $branch] x1 y1 x2 y2 column
set geometry [stage_geometry $switch $branch]
lassign [dict get $geometry clock_y] cy1 cy2
set strap [dict get $geometry strap]
set array_right [lindex [dict get $geometry array_ring] 2]

# Label the ports on metal
port_label in m2 [expr {$column - 0.3}] $y1 [expr {$column + 0.3}] [expr {$y1 + 0.5}] 1
port_label out m2 [expr {$column - 0.3}] [expr {$y2 - 0.5}] [expr {$column + 0.3}] $y2 2
port_label clk m3 $x1 $cy1 [expr {$x1 + 0.5}] $cy2 3
port_label clkb m3 [expr {$x2 - 0.5}] $cy1 $x2 $cy2 4
port_label vss m1 [expr {$array_right - 0.5}] $strap $array_right [expr {$strap + 0.5}] 5

# Save the cell and its ring list
save_built $stage
quit -noprompt

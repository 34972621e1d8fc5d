# Cross-coupled pump build

source layout/tiles.tcl
source layout/pumps.tcl
addpath mag
addpath build/mag

# Read the stage count and cells of the pump named by PUMP
set pump [pump_name]
set parameters [pump_parameters $pump]
foreach key {stages stage switch branch chain} { set $key [dict get $parameters $key] }

# Tile the stages
load $pump
select top cell
erase *
lassign [tile_chain $chain $stage $switch $stages 2 $branch] x1 y1 x2 y2 column clk_x clkb_x top

# Tie stage 1's in to the chain ring on vss
rect m2 [expr {$column - 0.3}] [expr {$y1 + 0.1}] [expr {$column + 0.3}] -4.5
rect via1 [expr {$column - 0.13}] [expr {$y1 + 0.12}] [expr {$column + 0.13}] [expr {$y1 + 0.38}]

# Close the pump's rings around the chain, with vpp from the last stage's out and the ports
close_pump $pump [list $x1 $y1 $x2 $y2] $column [expr {$top - 0.5}] $clk_x $clkb_x $y1

# Save the cell and its ring list
save_built $pump
quit -noprompt

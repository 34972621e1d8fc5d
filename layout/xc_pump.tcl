# Cross-coupled pump build

source layout/tiles.tcl
addpath mag
addpath build/mag

load xc_pump
select top cell
erase *
lassign [tile_chain xc_chain xc_stage xc_switch 6] x1 y1 x2 y2 column clk_x clkb_x top

# Tie stage 1's in to the chain ring on vss
rect m2 [expr {$column - 0.3}] [expr {$y1 + 0.1}] [expr {$column + 0.3}] -4.5
rect via1 [expr {$column - 0.13}] [expr {$y1 + 0.12}] [expr {$column + 0.13}] [expr {$y1 + 0.38}]

# Close the pump's rings around the chain, with vpp from the last stage's out and the ports
close_pump xc_pump [list $x1 $y1 $x2 $y2] $column [expr {$top - 0.5}] $clk_x $clkb_x $y1

# Save the cell and its ring list
save_built xc_pump
quit -noprompt

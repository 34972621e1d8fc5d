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

# Draw the n-well ring tied to vpp and the outer substrate ring
set nring [draw_guard_ring xc_pump_nwell ntap vpp [list $x1 $y1 $x2 $y2] 0.5]
lassign $nring nx1 ny1 nx2 ny2
set outer [draw_guard_ring xc_pump_sub ptap vss $nring 1.0]
lassign $outer ox1 oy1 ox2 oy2

# Carry vpp up to the n-well ring, which it ties, and out past the outer ring
rect m2 [expr {$column - 0.3}] [expr {$top - 0.5}] [expr {$column + 0.3}] [expr {$oy2 + 1.0}]
set ring_y [expr {$ny2 - 1.0}]
rect via1 [expr {$column - 0.13}] [expr {$ring_y - 0.13}] [expr {$column + 0.13}] [expr {$ring_y + 0.13}]

# Carry the clocks out and label the ports
pump_ports $column $clk_x $clkb_x $y1 $outer

# Save the cell and its ring list
save_built xc_pump
quit -noprompt

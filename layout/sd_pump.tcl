# Dickson pump build

source layout/tiles.tcl
addpath mag
addpath build/mag

load sd_pump
select top cell
erase *
lassign [tile_chain sd_chain sd_stage sd_diode 6 1] x1 y1 x2 y2 column clk_x clkb_x top

# Tie stage 1's in to the chain ring on vss
rect m2 [expr {$column - 0.3}] [expr {$y1 + 0.1}] [expr {$column + 0.3}] -4.5
rect via1 [expr {$column - 0.13}] [expr {$y1 + 0.12}] [expr {$column + 0.13}] [expr {$y1 + 0.38}]

# Place the output diode above the chain, on the centre column
lassign [ring_box sd_diode sd_diode_sub] sx1 sy1 sx2 sy2
set diode_x [expr {$column - ($sx1 + $sx2) / 2.0}]
set diode_y [expr {$y2 + 1.0 - $sy1}]
place_cell sd_diode xout $diode_x $diode_y

# Strap the diode's substrate ring down to the chain ring
rect m1 [expr {$diode_x + $sx1}] [expr {$y2 - 0.5}] [expr {$diode_x + $sx1 + 0.5}] [expr {$diode_y + $sy1 + 0.5}]

# Join the last stage's out to the diode's in track
rect m2 [expr {$column - 0.3}] [expr {$top - 0.5}] [expr {$column + 0.3}] [expr {$diode_y - 0.9}]
net_label n6 m2 [expr {$column - 0.3}] [expr {$top}] [expr {$column + 0.3}] [expr {$top + 0.5}]

# Draw the n-well ring tied to vpp and the outer substrate ring
#   The ring keeps 4.5 um from the diode's deep n-well, so it stands 3 um clear of its substrate ring.
set inner [list $x1 $y1 $x2 [expr {$diode_y + $sy2 + 3.0}]]
set nring [draw_guard_ring sd_pump_nwell ntap vpp $inner 0.5]
lassign $nring nx1 ny1 nx2 ny2
set outer [draw_guard_ring sd_pump_sub ptap vss $nring 1.0]
lassign $outer ox1 oy1 ox2 oy2

# Carry vpp from the diode's out up through the n-well ring and out past the outer ring
set out_y [expr {$diode_y + [lindex [ring_box sd_diode sd_diode_nwell] 3] - 0.25}]
rect via1 [expr {$column - 0.13}] [expr {$out_y - 0.13}] [expr {$column + 0.13}] [expr {$out_y + 0.13}]
rect m2 [expr {$column - 0.3}] [expr {$out_y - 0.2}] [expr {$column + 0.3}] [expr {$oy2 + 1.0}]
set ring_y [expr {$ny2 - 1.0}]
rect via1 [expr {$column - 0.13}] [expr {$ring_y - 0.13}] [expr {$column + 0.13}] [expr {$ring_y + 0.13}]

# Carry the clocks out and label the ports
pump_ports $column $clk_x $clkb_x $y1 $outer

# Save the cell and its ring list
save_built sd_pump
quit -noprompt

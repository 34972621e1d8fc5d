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

# Take vpp from the diode's out
set out_y [expr {$diode_y + [lindex [ring_box sd_diode sd_diode_nwell] 3] - 0.25}]
rect via1 [expr {$column - 0.13}] [expr {$out_y - 0.13}] [expr {$column + 0.13}] [expr {$out_y + 0.13}]

# Close the pump's rings around the chain and the diode, with vpp and the ports
#   The n-well ring keeps 4.5 um from the diode's deep n-well, so it stands 3 um clear of its
#   substrate ring.
set inner [list $x1 $y1 $x2 [expr {$diode_y + $sy2 + 3.0}]]
close_pump sd_pump $inner $column [expr {$out_y - 0.2}] $clk_x $clkb_x $y1

# Save the cell and its ring list
save_built sd_pump
quit -noprompt

# Dickson stage build

source layout/tiles.tcl
addpath mag
addpath build/mag

# Tile both arrays on one clock, the diode between them
#   The diode's out strap ends 6.5 um from its origin, so branch b's join reaches it at 6 um.
load sd_stage
select top cell
erase *
lassign [tile_stage sd_diode 6.0 1] x1 y1 x2 y2 column

# Label the ports on metal
port_label in m2 [expr {$column - 0.3}] -5.0 [expr {$column + 0.3}] -4.5 1
port_label out m2 [expr {$column - 0.3}] [expr {$y2 - 0.5}] [expr {$column + 0.3}] $y2 2
port_label clk m3 -5.0 -4.0 -4.5 -3.0 3
port_label vss m1 52.5 19.0 53.0 19.5 4

# Save the cell and its ring list
save_built sd_stage
quit -noprompt

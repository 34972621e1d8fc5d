# Pump stage build

source layout/tiles.tcl
addpath mag
addpath build/mag

load xc_stage
select top cell
erase *
lassign [tile_stage xc_switch] x1 y1 x2 y2 column

# Label the ports on metal
port_label in m2 [expr {$column - 0.3}] -5.0 [expr {$column + 0.3}] -4.5 1
port_label out m2 [expr {$column - 0.3}] 53.5 [expr {$column + 0.3}] 54.0 2
port_label clk m3 -5.0 -4.0 -4.5 -3.0 3
port_label clkb m3 [expr {$x2 - 0.5}] -4.0 $x2 -3.0 4
port_label vss m1 52.5 19.0 53.0 19.5 5

# Save the cell and its ring list
save_built xc_stage
quit -noprompt

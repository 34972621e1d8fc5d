# Cross-coupled switch cell generator
#   It draws the cell named by switch_cell, xc_switch unless a script that sources this one sets
#   another, from the sizes in layout/NAME_sizes.tcl.

source layout/tiles.tcl
if {![info exists switch_cell]} { set switch_cell xc_switch }
source layout/${switch_cell}_sizes.tcl

# Set the finger pitch and half the gate length in microns
set pitch 0.64
set half [expr {$gate_l / 2.0}]

# Gap between the two rows, measured from the NMOS diffusion edge
set track_an 1.4
set track_b 2.2
set track_ap 3.0
set row_gap 4.4
set nwell_edge 2.2

load $switch_cell
select top cell
erase *

# Place the two rows
set yn $w_n
set yp [expr {$yn + $row_gap}]
set ya_n [expr {$yn + $track_an}]
set yb [expr {$yn + $track_b}]
set ya_p [expr {$yn + $track_ap}]
lassign [draw_row n 0.0 0.0 $w_n $nf_n 1 [dict create gate_a $yb gate_b $ya_n drain_a $ya_n drain_b $yb]] \
    stubs_n nxl nxr in_y1 in_y2
lassign [draw_row p 0.0 $yp $w_p $nf_p -1 [dict create gate_a $yb gate_b $ya_p drain_a $ya_p drain_b $yb]] \
    stubs_p pxl pxr out_y1 out_y2
foreach {x y0 ytrack} [concat $stubs_n $stubs_p] {
    stub $x $y0 $ytrack
}

# Paint the three tracks and join the two a tracks at the right end
set xl [expr {min($nxl, $pxl)}]
set xr [expr {max($nxr, $pxr) + 0.8}]
rect m2 $xl [expr {$ya_n - 0.2}] $xr [expr {$ya_n + 0.2}]
rect m2 $xl [expr {$yb - 0.2}] [expr {$xr - 0.9}] [expr {$yb + 0.2}]
rect m2 $xl [expr {$ya_p - 0.2}] $xr [expr {$ya_p + 0.2}]
rect m1 [expr {$xr - 0.43}] [expr {$ya_n - 0.16}] [expr {$xr - 0.17}] [expr {$ya_p + 0.16}]
rect via1 [expr {$xr - 0.43}] [expr {$ya_n - 0.13}] [expr {$xr - 0.17}] [expr {$ya_n + 0.13}]
rect via1 [expr {$xr - 0.43}] [expr {$ya_p - 0.13}] [expr {$xr - 0.17}] [expr {$ya_p + 0.13}]

# Paint the wells inside the ring
set content [list [expr {$xl - 0.5}] [expr {$in_y1 - 0.3}] [expr {$xr + 0.5}] [expr {$out_y2 + 0.3}]]
lassign $content cx1 cy1 cx2 cy2
rect pwell $cx1 $cy1 $cx2 [expr {$yn + $nwell_edge}]
rect nwell $cx1 [expr {$yn + $nwell_edge}] $cx2 $cy2

# Draw the n-well ring tied to out, the deep n-well and the substrate ring
set nring [draw_guard_ring ${switch_cell}_nwell ntap out $content 0.0]
lassign $nring rx1 ry1 rx2 ry2
rect dnwell [expr {$rx1 + 0.6}] [expr {$ry1 + 0.6}] [expr {$rx2 - 0.6}] [expr {$ry2 - 0.6}]
rect m1 [expr {$rx1 + 0.75}] $out_y1 [expr {$rx2 - 0.75}] $out_y2
set sring [draw_guard_ring ${switch_cell}_sub ptap vss $nring 0.6]

# Label the ports on metal
port_label in m1 [expr {$xl + 0.2}] $in_y1 [expr {$xl + 0.6}] $in_y2 1
port_label out m1 [expr {$xl + 0.2}] $out_y1 [expr {$xl + 0.6}] $out_y2 2
port_label a m2 [expr {$xl + 0.2}] [expr {$ya_n - 0.2}] [expr {$xl + 0.6}] [expr {$ya_n + 0.2}] 3
port_label b m2 [expr {$xl + 0.2}] [expr {$yb - 0.2}] [expr {$xl + 0.6}] [expr {$yb + 0.2}] 4
lassign $sring sx1 sy1 sx2 sy2
port_label vss m1 $sx1 [expr {$sy1 + 1.0}] [expr {$sx1 + 0.5}] [expr {$sy1 + 1.5}] 5

# Save the cell and its ring list
save_built $switch_cell build/leaf layout/xc_switch.tcl
quit -noprompt

# Seglatch tile procedures

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a port label on a drawn layer
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Record of every ring drawn, written beside the layout
set ::rings {}

proc ring_list_write {path} {
    set out [open $path w]
    puts $out "# rings drawn by layout/tiles.tcl: name kind net x1 y1 x2 y2 width (um)"
    foreach ring $::rings {
        puts $out $ring
    }
    close $out
}

# Draw a contacted strip of tap or diffusion
#   horizontal when the box is wider than tall
proc tap_strip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set h [expr {($x2 - $x1) >= ($y2 - $y1)}]
    if {$h} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}

# Draw a closed guard ring whose inner edge lies gap outside the box
#   kind ptap: p+ tap on local interconnect and metal 1 (substrate or isolated p-well)
#   kind ntap: n+ tap in an n-well band of nwidth
# Return the outer box of the ring
proc draw_guard_ring {name kind net box {gap 0.0} {nwidth 2.0}} {
    lassign $box bx1 by1 bx2 by2
    set x1 [expr {$bx1 - $gap}]
    set y1 [expr {$by1 - $gap}]
    set x2 [expr {$bx2 + $gap}]
    set y2 [expr {$by2 + $gap}]
    set tw 0.5
    if {$kind eq "ptap"} {
        set width $tw
        set inset 0.0
        set diff psd
        set contact psc
    } elseif {$kind eq "ntap"} {
        set width $nwidth
        set inset [expr {($nwidth - $tw) / 2.0}]
        set diff nsd
        set contact nsc
    } else {
        error "draw_guard_ring: unknown ring kind '$kind'"
    }
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # Paint the n-well band
    if {$kind eq "ntap"} {
        rect nwell $ox1 $oy1 $ox2 $y1
        rect nwell $ox1 $y2 $ox2 $oy2
        rect nwell $ox1 $oy1 $x1 $oy2
        rect nwell $x2 $oy1 $ox2 $oy2
    }

    # Paint the four sides of the tap
    set tx1 [expr {$ox1 + $inset}]
    set ty1 [expr {$oy1 + $inset}]
    set tx2 [expr {$ox2 - $inset}]
    set ty2 [expr {$oy2 - $inset}]
    tap_strip $diff $contact $tx1 $ty1 $tx2 [expr {$ty1 + $tw}]
    tap_strip $diff $contact $tx1 [expr {$ty2 - $tw}] $tx2 $ty2
    tap_strip $diff $contact $tx1 $ty1 [expr {$tx1 + $tw}] $ty2
    tap_strip $diff $contact [expr {$tx2 - $tw}] $ty1 $tx2 $ty2

    lappend ::rings [list $name $kind $net $tx1 $ty1 $tx2 $ty2 $tw]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Place a subcell with its origin at (x, y) and take over its ring list
#   the ring list of a cell is read from ::ring_dir when it exists there
set ::ring_dir build/mag
proc place_cell {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
    set path [file join $::ring_dir $cell.rings]
    if {![file exists $path]} { return }
    set fh [open $path r]
    while {[gets $fh line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lassign $line name kind net x1 y1 x2 y2 width
        lappend ::rings [list $inst/$name $kind $net \
            [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}] $width]
    }
    close $fh
}

# Tile rows by cols MIM units into the current cell, plates abutting
#   Bottom plates join into one metal 3 sheet and top plates through the metal 4 crosses.
#   A substrate ring tied to vss closes around the array and ties the metal 2 shields.
#   Return the outer box of the ring
proc tile_cap_array {name rows cols} {
    set pitch 26.0
    set mid 12.5
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            place_cell mim_unit ${name}_u${r}_${c} [expr {$c * $pitch}] [expr {$r * $pitch}]
        }
    }
    set box [list -0.5 -1.5 [expr {$cols * $pitch - 0.5}] [expr {$rows * $pitch - 0.5}]]
    set ring [draw_guard_ring ${name}_sub ptap vss $box 1.0]
    lassign $ring rx1 ry1 rx2 ry2

    # Tie each column's shield down to the ring
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $pitch + $mid}]
        rect m2 [expr {$x - 1.5}] $ry1 [expr {$x + 1.5}] -1.5
        rect via1 [expr {$x - 0.13}] [expr {$ry1 + 0.12}] [expr {$x + 0.13}] [expr {$ry1 + 0.38}]
    }

    # Carry the clock feed and the top plate out across the ring
    rect m3 [expr {$mid - 1.0}] [expr {$ry1 - 1.0}] [expr {$mid + 1.0}] -1.5
    rect m2 [expr {$mid - 1.5}] [expr {$ry1 - 1.0}] [expr {$mid + 1.5}] $ry1
    rect m4 [lindex $box 2] [expr {$mid - 1.0}] [expr {$rx2 + 1.0}] [expr {$mid + 1.0}]
    return [list $rx1 [expr {$ry1 - 1.0}] [expr {$rx2 + 1.0}] $ry2]
}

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

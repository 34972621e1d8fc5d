# Seglatch tile procedures

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Order two coordinates
proc ordered {a b} {
    if {$a <= $b} { return [list $a $b] }
    return [list $b $a]
}

# Paint a rectangle between two heights given in either order
proc vrect {layer x1 x2 ya yb} {
    lassign [ordered $ya $yb] y1 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Place a port label on a drawn layer
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Name a net with a label on a drawn layer, without making it a port
proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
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

# Save the edit cell into $MAG_OUT, or folder when it is not set, with its ring list beside it
#   A leaf cell names its script in the generated_by property. A cell that drew no ring gets no
#   ring list.
proc save_built {name {folder build/mag} {generator ""}} {
    select top cell
    if {$generator ne ""} {
        property generated_by $generator
    }
    set outdir [expr {[info exists ::env(MAG_OUT)] ? $::env(MAG_OUT) : $folder}]
    file mkdir $outdir
    save $outdir/$name
    if {[llength $::rings]} {
        ring_list_write $outdir/$name.rings
    }
}

# Load the cell named by ${prefix}_CELL from mag/ or build/mag, to be written into ${prefix}_OUT
#   Return the cell's name and the output folder
proc load_for_writing {prefix} {
    set cell $::env(${prefix}_CELL)
    set outdir $::env(${prefix}_OUT)
    addpath mag
    addpath build/mag
    load $cell
    select top cell
    file mkdir $outdir
    return [list $cell $outdir]
}

# Draw a contacted strip of tap or diffusion
#   horizontal when the box is wider than tall
#   metals is li alone, or li and m1 joined by a contact over the whole strip
proc tap_strip {diff contact x1 y1 x2 y2 {metals {li m1}}} {
    if {$metals ni {li {li m1}}} {
        error "tap_strip: the metals must be li, or li and m1, not '$metals'"
    }
    rect $diff $x1 $y1 $x2 $y2
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]]
    }
    rect $contact {*}$cut
    rect li $x1 $y1 $x2 $y2
    if {"m1" in $metals} {
        rect mcon {*}$cut
        rect m1 $x1 $y1 $x2 $y2
    }
}

# Draw one row of dummy, A fingers, B fingers, dummy
#   side is +1 when the gap lies above the diffusion, -1 when below
#   The leaf script sets the finger pitch and the half gate length as globals pitch and half.
#   tracks maps the drain and gate nets to the centre line of their metal 2 track
proc draw_row {kind x0 yd w nf side tracks} {
    global pitch half
    if {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "draw_row: a device's fingers start and end on its source, so its finger count must be even, not '$nf'"
    }
    if {$kind eq "n"} {
        lassign {ndiff nfetlvt ndc psd psc} diff fet contact tap tapcontact
    } else {
        lassign {pdiff pfetlvt pdc nsd nsc} diff fet contact tap tapcontact
    }
    set npoly [expr {2 * $nf + 2}]
    if {$side > 0} {
        set gap_edge [expr {$yd + $w}]
        set outer_edge $yd
    } else {
        set gap_edge $yd
        set outer_edge [expr {$yd + $w}]
    }
    set gy [list apply {{edge side d} {expr {$edge + $side * $d}}} $gap_edge $side]
    set oy [list apply {{edge side d} {expr {$edge - $side * $d}}} $outer_edge $side]

    # Paint the diffusion
    set xl [expr {$x0 - 0.145}]
    set xr [expr {$x0 + $npoly * $pitch + 0.145}]
    rect $diff $xl $yd $xr [expr {$yd + $w}]

    # Paint the gates, dummies at both ends
    for {set i 0} {$i < $npoly} {incr i} {
        set cx [expr {$x0 + $i * $pitch + $pitch / 2.0}]
        if {$i == 0 || $i == $npoly - 1} {
            vrect poly [expr {$cx - $half}] [expr {$cx + $half}] [{*}$gy 0.13] [{*}$oy 0.615]
        } else {
            vrect poly [expr {$cx - $half}] [expr {$cx + $half}] [{*}$oy 0.13] [{*}$gy 0.85]
        }
        box values [expr {$cx - $half}]um ${yd}um [expr {$cx + $half}]um [expr {$yd + $w}]um
        paint $fet
    }

    # Paint the gate bars of the two devices, contacted at their outer ends
    set bar [ordered [{*}$gy 0.40] [{*}$gy 0.85]]
    set pad [ordered [{*}$gy 0.54] [{*}$gy 0.71]]
    set ax1 [expr {$x0 + $pitch - $half}]
    set ax2 [expr {$x0 + $nf * $pitch + $pitch / 2.0 + $half}]
    set bx1 [expr {$x0 + ($nf + 1) * $pitch + $pitch / 2.0 - $half}]
    set bx2 [expr {$x0 + ($npoly - 1) * $pitch + $half}]
    rect poly $ax1 [lindex $bar 0] $ax2 [lindex $bar 1]
    rect poly $bx1 [lindex $bar 0] $bx2 [lindex $bar 1]
    set stubs {}
    foreach {column net} [list 1 [dict get $tracks gate_a] [expr {$npoly - 1}] [dict get $tracks gate_b]] {
        set cx [expr {$x0 + $column * $pitch}]
        rect pc [expr {$cx - 0.085}] [lindex $pad 0] [expr {$cx + 0.085}] [lindex $pad 1]
        rect li [expr {$cx - 0.085}] [expr {[lindex $pad 0] - 0.08}] [expr {$cx + 0.085}] [expr {[lindex $pad 1] + 0.08}]
        rect mcon [expr {$cx - 0.085}] [lindex $pad 0] [expr {$cx + 0.085}] [lindex $pad 1]
        lappend stubs $cx [{*}$gy 0.48] $net
    }

    # Paint the source and drain strips
    set bus [ordered [{*}$oy 0.85] [{*}$oy 1.35]]
    for {set i 0} {$i <= $npoly} {incr i} {
        set cx [expr {$x0 + $i * $pitch}]
        rect $contact [expr {$cx - 0.085}] [expr {$yd + 0.06}] [expr {$cx + 0.085}] [expr {$yd + $w - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$yd - 0.02}] [expr {$cx + 0.085}] [expr {$yd + $w + 0.02}]
        rect mcon [expr {$cx - 0.085}] [expr {$yd + 0.1}] [expr {$cx + 0.085}] [expr {$yd + $w - 0.1}]
        rect m1 [expr {$cx - 0.13}] [expr {$yd + 0.04}] [expr {$cx + 0.13}] [expr {$yd + $w - 0.04}]
        set role [region_role $i $nf]
        if {$role eq "src"} {
            vrect m1 [expr {$cx - 0.13}] [expr {$cx + 0.13}] [{*}$oy -0.1] [{*}$oy 0.9]
        } else {
            lappend stubs $cx [{*}$gy -0.1] [dict get $tracks $role]
        }
    }

    # Tie each dummy gate to the source bus
    foreach {column region} [list 0 0 [expr {$npoly - 1}] [expr {$npoly - 1}]] {
        set cx [expr {$x0 + $column * $pitch + $pitch / 2.0}]
        set dpad [ordered [{*}$oy 0.365] [{*}$oy 0.535]]
        rect pc [expr {$cx - 0.085}] [lindex $dpad 0] [expr {$cx + 0.085}] [lindex $dpad 1]
        rect li [expr {$cx - 0.085}] [expr {[lindex $dpad 0] - 0.08}] [expr {$cx + 0.085}] [expr {[lindex $dpad 1] + 0.08}]
        rect mcon [expr {$cx - 0.085}] [lindex $dpad 0] [expr {$cx + 0.085}] [lindex $dpad 1]
        set rx [expr {$x0 + $region * $pitch}]
        vrect m1 [expr {$rx - 0.13}] [expr {$rx + $pitch + 0.13}] [{*}$oy -0.1] [{*}$oy 0.9]
    }

    # Paint the well tap under the source bus
    tap_strip $tap $tapcontact $xl [lindex $bus 0] $xr [lindex $bus 1]

    return [list $stubs $xl $xr [lindex $bus 0] [lindex $bus 1]]
}

# Name the net of a diffusion region: src, drain_a or drain_b
proc region_role {i nf} {
    set npoly [expr {2 * $nf + 2}]
    if {$i <= 1 || $i >= $npoly - 1} { return src }
    if {$i <= $nf} {
        return [expr {($i - 1) % 2 ? "drain_a" : "src"}]
    }
    return [expr {($i - $nf - 1) % 2 ? "drain_b" : "src"}]
}

# Draw a metal 1 stub from a column to its track, with a via at the track
proc stub {x y0 ytrack} {
    if {$y0 < $ytrack} {
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ytrack + 0.16}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$ytrack - 0.16}] [expr {$x + 0.13}] $y0
    }
    rect via1 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
}

# Draw a closed guard ring whose inner edge lies gap outside the box
#   kind ptap: p+ tap (substrate or isolated p-well)
#   kind ntap: n+ tap in a well band of nwidth
#   Options: -taps {diffusion contact} in place of psd psc or nsd nsc (mvpsd mvpsc and mvnsd
#   mvnsc for 5 V), -well for the band's layer (nwell), -metals li or {li m1} (li m1) and
#   -tap_width (0.5).
# Return the outer box of the ring
proc draw_guard_ring {name kind net box {gap 0.0} {nwidth 2.0} args} {
    # Read the options over the defaults of the kind
    if {$kind eq "ptap"} {
        set options [dict create -taps {psd psc}]
    } elseif {$kind eq "ntap"} {
        set options [dict create -taps {nsd nsc}]
    } else {
        error "draw_guard_ring: unknown ring kind '$kind'"
    }
    dict set options -well nwell
    dict set options -metals {li m1}
    dict set options -tap_width 0.5
    if {[llength $args] % 2} {
        error "draw_guard_ring: options come in pairs, not '$args'"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "draw_guard_ring: unknown option '$option' (use -taps, -well, -metals or -tap_width)"
        }
        dict set options $option $value
    }
    lassign [dict get $options -taps] diff contact
    set metals [dict get $options -metals]
    set tw [dict get $options -tap_width]

    # Place the ring's edges
    lassign $box bx1 by1 bx2 by2
    set x1 [expr {$bx1 - $gap}]
    set y1 [expr {$by1 - $gap}]
    set x2 [expr {$bx2 + $gap}]
    set y2 [expr {$by2 + $gap}]
    set width [expr {$kind eq "ntap" ? $nwidth : $tw}]
    set inset [expr {($width - $tw) / 2.0}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # Paint the well band
    if {$kind eq "ntap"} {
        set well [dict get $options -well]
        rect $well $ox1 $oy1 $ox2 $y1
        rect $well $ox1 $y2 $ox2 $oy2
        rect $well $ox1 $oy1 $x1 $oy2
        rect $well $x2 $oy1 $ox2 $oy2
    }

    # Paint the four sides of the tap
    set tx1 [expr {$ox1 + $inset}]
    set ty1 [expr {$oy1 + $inset}]
    set tx2 [expr {$ox2 - $inset}]
    set ty2 [expr {$oy2 - $inset}]
    tap_strip $diff $contact $tx1 $ty1 $tx2 [expr {$ty1 + $tw}] $metals
    tap_strip $diff $contact $tx1 [expr {$ty2 - $tw}] $tx2 $ty2 $metals
    tap_strip $diff $contact $tx1 $ty1 [expr {$tx1 + $tw}] $ty2 $metals
    tap_strip $diff $contact [expr {$tx2 - $tw}] $ty1 $tx2 $ty2 $metals

    lappend ::rings [list $name $kind $net {*}[lmap v [list $tx1 $ty1 $tx2 $ty2] {format %.3f $v}] $tw]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Place a subcell with its origin at (x, y) and take over its ring list
#   orient "h" flips the cell left to right about its origin. The ring list of a cell is read
#   from the first folder of ::ring_dirs that holds it.
set ::ring_dirs {build/mag build/leaf}
proc place_cell {cell inst x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $inst
    foreach ring [read_rings $cell] {
        lassign $ring name kind net x1 y1 x2 y2 width
        if {$orient eq "h"} {
            lassign [list [expr {$x - $x2}] [expr {$x - $x1}]] px1 px2
        } else {
            lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] px1 px2
        }
        lappend ::rings [list $inst/$name $kind $net {*}[lmap v [list $px1 [expr {$y1 + $y}] $px2 \
            [expr {$y2 + $y}]] {format %.3f $v}] $width]
    }
}

# Read the ring list of a cell from the first folder of ::ring_dirs that holds it
proc read_rings {cell} {
    foreach dir $::ring_dirs {
        set path [file join $dir $cell.rings]
        if {![file exists $path]} { continue }
        set rings {}
        set fh [open $path r]
        while {[gets $fh line] >= 0} {
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            lappend rings $line
        }
        close $fh
        return $rings
    }
    return {}
}

# Outer box of one ring of a cell, in the cell's own coordinates
proc ring_box {cell name} {
    foreach ring [read_rings $cell] {
        if {[lindex $ring 0] eq $name} { return [lrange $ring 3 6] }
    }
    error "ring_box: $cell has no ring $name in its ring list"
}

# Return the geometry of an array of rows by cols MIM units: the unit pitch, the height above a
#   unit's origin of its top plate cross and clock feed (layout/mim_unit.tcl), and the plates' box
proc cap_array_geometry {rows cols} {
    foreach {name count} [list rows $rows cols $cols] {
        if {![string is integer -strict $count] || $count < 1} {
            error "cap_array_geometry: $name must be a positive count of units, not '$count'"
        }
    }
    set pitch 26.0
    return [dict create pitch $pitch mid 12.5 \
        box [list -0.5 -1.5 [expr {$cols * $pitch - 0.5}] [expr {$rows * $pitch - 0.5}]]]
}

# Tile rows by cols MIM units into the current cell, plates abutting
#   Bottom plates join into one metal 3 sheet and top plates through the metal 4 crosses.
#   A substrate ring tied to vss closes around the array and ties the metal 2 shields. The clock
#   feed leaves from column 0 and the top plate from row 0, so any array joins a stage alike.
#   Return the outer box of the ring
proc tile_cap_array {name rows cols} {
    set geometry [cap_array_geometry $rows $cols]
    set pitch [dict get $geometry pitch]
    set mid [dict get $geometry mid]
    set box [dict get $geometry box]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            place_cell mim_unit ${name}_u${r}_${c} [expr {$c * $pitch}] [expr {$r * $pitch}]
        }
    }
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

# Stack a via from metal 2 up to metal 4 on a 1 um pad whose lower left corner is (x, y)
proc via_stack_m2_m4 {x y} {
    rect m2 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via2 [expr {$x + 0.1}] [expr {$y + 0.36}] [expr {$x + 0.38}] [expr {$y + 0.64}]
    rect m3 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via3 [expr {$x + 0.58}] [expr {$y + 0.34}] [expr {$x + 0.9}] [expr {$y + 0.66}]
    rect m4 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Place the parts of a stage from the rings of the branch array and the switch
#   Every switch cell keeps its a and b tracks 11.4 um and 12.2 um above its origin
#   (layout/xc_switch.tcl; layout/sd_diode.tcl keeps its out strap over both), and every array's
#   top plate leaves it 12.5 um above its origin, so the b track is set level with it. The clock
#   line under the stage meets the arrays' clock feeds 1 um below their rings, and the switch's
#   substrate ring is strapped to both array rings at the height strap. The stage's box reaches
#   1 um above the taller of the array's ring and the switch's, so that an array of one row,
#   lower than the switch, still leaves room to the next stage.
proc stage_geometry {switch {branch xc_branch}} {
    set gap 3.0
    set array_ring [ring_box $branch ${branch}_sub]
    set switch_ring [ring_box $switch ${switch}_sub]
    set nwell_ring [ring_box $switch ${switch}_nwell]
    set mid [dict get [cap_array_geometry 1 1] mid]
    set track_a 11.4
    set track_b 12.2
    set ys [expr {$mid - $track_b}]
    set xs [expr {[lindex $array_ring 2] + $gap - [lindex $switch_ring 0]}]
    set xb [expr {$xs + [lindex $switch_ring 2] + $gap + [lindex $array_ring 2]}]
    set column [expr {$xs + ([lindex $switch_ring 0] + [lindex $switch_ring 2]) / 2.0}]
    set clock_y [list [expr {[lindex $array_ring 1] - 1.0}] [lindex $array_ring 1]]

    # Set the strap 19 um up, or lower where a shorter switch's ring or array's ring ends below that
    set strap [expr {min(19.0, $ys + [lindex $switch_ring 3] - 2.0, [lindex $array_ring 3] - 2.0)}]
    return [dict create array_ring $array_ring switch_ring $switch_ring nwell_ring $nwell_ring \
        mid $mid track_a $track_a track_b $track_b ys $ys xs $xs xb $xb column $column \
        clock_y $clock_y strap $strap \
        box [list -5.0 -5.0 [expr {$xb + 5.0}] \
            [expr {max([lindex $array_ring 3], $ys + [lindex $switch_ring 3]) + 1.0}]]]
}

# Tile one stage of two branch cells and a switch into the current cell
#   With clocks 1 both arrays hang on one clock, joined under the stage, and the shield is
#   broken where the in column passes.
proc tile_stage {switch {reach_b 11.4} {clocks 2} {branch xc_branch}} {
    set geometry [stage_geometry $switch $branch]
    dict with geometry {}
    set array_right [lindex $array_ring 2]
    set switch_right [expr {$xs + [lindex $switch_ring 2]}]

    # Place the arrays and the switch
    place_cell $branch xa 0 0
    place_cell $switch x1 $xs $ys
    place_cell $branch xb $xb 0 h

    # Join branch a to the left array on metal 4 through the switch's lower a track
    set ya [expr {$ys + $track_a}]
    set ax [expr {$array_right + 1.3}]
    rect m2 $ax [expr {$ya - 0.2}] [expr {$xs + 0.2}] [expr {$ya + 0.2}]
    via_stack_m2_m4 $ax [expr {$ya - 0.5}]
    rect m4 [expr {$array_right + 0.5}] [expr {$ya - 0.5}] [expr {$ax + 1.0}] [expr {$ya + 0.5}]

    # Join branch b to the right array on metal 4 through the switch's b track
    set yb [expr {$ys + $track_b}]
    set bx [expr {$xb - $array_right - 2.3}]
    rect m2 [expr {$xs + $reach_b}] [expr {$yb - 0.2}] [expr {$bx + 1.0}] [expr {$yb + 0.2}]
    via_stack_m2_m4 $bx [expr {$yb - 0.5}]
    rect m4 $bx [expr {$yb - 0.5}] [expr {$xb - $array_right - 0.5}] [expr {$yb + 0.5}]

    # Strap the switch's substrate ring to both array rings
    set switch_left [expr {$xs + [lindex $switch_ring 0]}]
    rect m1 [expr {$array_right - 0.5}] $strap [expr {$switch_left + 0.5}] [expr {$strap + 0.5}]
    rect m1 [expr {$switch_right - 0.5}] $strap [expr {$xb - $array_right + 0.5}] [expr {$strap + 0.5}]

    # Carry the in and out of the switch to the stage's centre column on metal 2
    set in_y [expr {$ys - 1.1}]
    rect via1 [expr {$column - 0.13}] [expr {$in_y - 0.13}] [expr {$column + 0.13}] [expr {$in_y + 0.13}]
    rect m2 [expr {$column - 0.3}] -5.0 [expr {$column + 0.3}] [expr {$in_y + 0.2}]
    set out_y [expr {$ys + [lindex $nwell_ring 3] - 0.25}]
    rect via1 [expr {$column - 0.13}] [expr {$out_y - 0.13}] [expr {$column + 0.13}] [expr {$out_y + 0.13}]
    rect m2 [expr {$column - 0.3}] [expr {$out_y - 0.2}] [expr {$column + 0.3}] [lindex $box 3]

    # Carry the two clock feeds out to the stage's sides over metal 2 shields
    set left [lindex $box 0]
    set right [lindex $box 2]
    lassign $clock_y cy1 cy2
    if {$clocks == 1} {
        # Join both feeds under the stage
        rect m3 $left $cy1 $right $cy2
        rect m2 $left [expr {$cy1 - 0.5}] [expr {$column - 1.0}] [expr {$cy2 + 0.5}]
        rect m2 [expr {$column + 1.0}] [expr {$cy1 - 0.5}] $right [expr {$cy2 + 0.5}]
        return [concat $box $column]
    }
    set feed [expr {$mid + 1.0}]
    set shield [expr {$mid + 1.5}]
    rect m3 $left $cy1 $feed $cy2
    rect m2 $left [expr {$cy1 - 0.5}] $shield [expr {$cy2 + 0.5}]
    rect m3 [expr {$xb - $feed}] $cy1 $right $cy2
    rect m2 [expr {$xb - $shield}] [expr {$cy1 - 0.5}] $right [expr {$cy2 + 0.5}]
    return [concat $box $column]
}

# Tile N stages into the current cell
#   Every other stage is flipped so that the left arrays face CLK. With clocks 1 only the side
#   that faces a stage's clock is joined to a bus, and the branch nodes get no names of their own.
proc tile_chain {name stage switch stages {clocks 2} {branch xc_branch}} {
    set geometry [stage_geometry $switch $branch]
    set column [dict get $geometry column]
    set array_ring [dict get $geometry array_ring]
    lassign [dict get $geometry clock_y] cy1 cy2
    set ya [expr {[dict get $geometry ys] + [dict get $geometry track_a]}]
    set yb [expr {[dict get $geometry ys] + [dict get $geometry track_b]}]
    lassign [dict get $geometry box] sx1 sy1 sx2 sy2
    set pitch [expr {$sy2 - $sy1}]
    set flip_x [expr {$sx1 + $sx2}]
    set clk_x [expr {$sx1 - 3.0}]
    set clkb_x [expr {$sx2 + 1.0}]
    set top [expr {($stages - 1) * $pitch + $sy2}]
    for {set k 1} {$k <= $stages} {incr k} {
        set y [expr {($k - 1) * $pitch}]
        if {$k % 2} {
            place_cell $stage xs$k 0 $y
        } else {
            place_cell $stage xs$k $flip_x $y h
        }

        # Carry the clock stubs out to the buses
        if {$clocks == 2 || $k % 2} {
            rect m3 $clk_x [expr {$y + $cy1}] $sx1 [expr {$y + $cy2}]
        }
        if {$clocks == 2 || $k % 2 == 0} {
            rect m3 $sx2 [expr {$y + $cy1}] [expr {$clkb_x + 2.0}] [expr {$y + $cy2}]
        }

        # Join this stage's out to the next stage's in
        if {$k < $stages} {
            rect m2 [expr {$column - 0.3}] [expr {$y + $sy2 - 0.5}] [expr {$column + 0.3}] \
                [expr {$y + $pitch + $sy1 + 0.5}]
            net_label n$k m2 [expr {$column - 0.3}] [expr {$y + $sy2}] [expr {$column + 0.3}] [expr {$y + $sy2 + 0.5}]
        }

        # Name the branch nodes in the chain, where benches that start them can reach them
        #   under a layout fault too
        if {$clocks == 1} { continue }
        set near [expr {[lindex $array_ring 2] + 1.0}]
        set far [expr {$flip_x - $near - 0.5}]
        lassign [expr {$k % 2 ? [list $near $far] : [list $far $near]}] xa xb
        net_label xs${k}_a m4 $xa [expr {$y + $ya - 0.2}] [expr {$xa + 0.5}] [expr {$y + $ya + 0.2}]
        net_label xs${k}_b m4 $xb [expr {$y + $yb - 0.2}] [expr {$xb + 0.5}] [expr {$y + $yb + 0.2}]
    }

    # Run the clock buses up both sides over their shields
    foreach x [list $clk_x $clkb_x] {
        rect m3 $x [expr {$sy1 - 4.0}] [expr {$x + 2.0}] $top
        rect m2 [expr {$x - 0.5}] [expr {$sy1 - 1.0}] [expr {$x + 2.5}] $top
    }

    # Close the substrate ring around the stages and strap each stage's outer array rings to it
    #   halfway up the array
    set box [list [expr {$clk_x - 0.5}] [expr {$sy1 - 1.0}] [expr {$clkb_x + 2.5}] [expr {$top + 1.0}]]
    set ring [draw_guard_ring ${name}_sub ptap vss $box 1.0]
    lassign $ring rx1 ry1 rx2 ry2
    set reach [expr {[lindex $array_ring 0] + 0.4}]
    set half [expr {([lindex $array_ring 1] + [lindex $array_ring 3]) / 2.0}]
    for {set k 1} {$k <= $stages} {incr k} {
        set y [expr {($k - 1) * $pitch + $half}]
        rect m1 [expr {$rx1 + 0.1}] $y $reach [expr {$y + 0.5}]
        rect m1 [expr {$flip_x - $reach}] $y [expr {$rx2 - 0.1}] [expr {$y + 0.5}]
    }
    return [list $rx1 $ry1 $rx2 $ry2 $column $clk_x $clkb_x $top]
}

# Close a pump around its inner box with an n-well ring tied to vpp and the outer substrate ring
#   vpp runs up the centre column from vpp_y, ties the n-well ring and leaves past the outer ring,
#   and the clocks and ports follow as in pump_ports. Return the box of the outer ring.
proc close_pump {name inner column vpp_y clk_x clkb_x y1} {
    set nring [draw_guard_ring ${name}_nwell ntap vpp $inner 0.5]
    set outer [draw_guard_ring ${name}_sub ptap vss $nring 1.0]

    # Carry vpp through the n-well ring and out
    rect m2 [expr {$column - 0.3}] $vpp_y [expr {$column + 0.3}] [expr {[lindex $outer 3] + 1.0}]
    set ring_y [expr {[lindex $nring 3] - 1.0}]
    rect via1 [expr {$column - 0.13}] [expr {$ring_y - 0.13}] [expr {$column + 0.13}] [expr {$ring_y + 0.13}]

    pump_ports $column $clk_x $clkb_x $y1 $outer
    return $outer
}

# Carry a pump's clock buses down past its outer ring and label its ports on metal
#   The chain's box starts at y1, and outer is the box of the outer substrate ring.
proc pump_ports {column clk_x clkb_x y1 outer} {
    lassign $outer ox1 oy1 ox2 oy2
    rect m3 $clk_x [expr {$oy1 - 1.0}] [expr {$clk_x + 2.0}] [expr {$y1 + 1.0}]
    rect m3 $clkb_x [expr {$oy1 - 1.0}] [expr {$clkb_x + 2.0}] [expr {$y1 + 1.0}]
    port_label clk m3 $clk_x [expr {$oy1 - 1.0}] [expr {$clk_x + 2.0}] [expr {$oy1 - 0.5}] 1
    port_label clkb m3 $clkb_x [expr {$oy1 - 1.0}] [expr {$clkb_x + 2.0}] [expr {$oy1 - 0.5}] 2
    port_label vpp m2 [expr {$column - 0.3}] [expr {$oy2 + 0.5}] [expr {$column + 0.3}] [expr {$oy2 + 1.0}] 3
    port_label vss m1 $ox1 [expr {$oy1 + 5.0}] [expr {$ox1 + 0.5}] [expr {$oy1 + 6.0}] 4
}

#!/usr/bin/env tclsh
# Subthreshold parameter extraction

set ::model_dir [file dirname [file normalize [info script]]]

# Fit window: gate drive and drain voltage in V, and the least number of points in it
set ::fit_window {vgs_min 0.10 vgs_max 0.35 vds_min 0.05 vds_max 0.30 points_min 12}

# Read a sweep file of lines 'device vgs vds id' for one device
proc read_sweep {path device} {
    if {![file readable $path]} {
        error "extract: cannot read sweep file $path"
    }
    set fh [open $path r]
    set points {}
    set number 0
    while {[gets $fh line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 4} {
            close $fh
            error "extract: $path line $number is not 'device vgs vds id': $line"
        }
        lassign $line name vgs vds id
        foreach value [list $vgs $vds $id] {
            if {![string is double -strict $value]} {
                close $fh
                error "extract: $path line $number has a value that is not a number: $line"
            }
        }
        if {$name ni {nmos pmos}} {
            close $fh
            error "extract: $path line $number names an unknown device '$name'"
        }
        if {$name eq $device} { lappend points [list $vgs $vds $id] }
    }
    close $fh
    return $points
}

# Solve a 3 by 3 linear system by Gaussian elimination with pivoting
proc solve3 {a b} {
    for {set i 0} {$i < 3} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $a $r $i]) > abs([lindex $a $pivot $i])} { set pivot $r }
        }
        if {abs([lindex $a $pivot $i]) < 1e-300} { error "extract: the fit is singular" }
        if {$pivot != $i} {
            set row [lindex $a $i]; lset a $i [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $i]; lset b $i [lindex $b $pivot]; lset b $pivot $value
        }
        for {set r [expr {$i + 1}]} {$r < 3} {incr r} {
            set factor [expr {[lindex $a $r $i] / [lindex $a $i $i]}]
            for {set c $i} {$c < 3} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $i $c]}]
            }
            lset b $r [expr {[lindex $b $r] - $factor * [lindex $b $i]}]
        }
    }
    set x {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set c [expr {$i + 1}]} {$c < 3} {incr c} {
            set sum [expr {$sum - [lindex $a $i $c] * [lindex $x $c]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Fit Id = Is0 exp(Vds/(eta VT)) exp(Vgs/VT) (1 - exp(-Vds/VT)) by least squares on ln(Id)
#   width in um scales Is0 to a current per um. The result holds 1/eta, which is near zero
#   or slightly negative for a device with no drain-induced barrier lowering.
proc fit_device {points width} {
    set window $::fit_window
    set used {}
    foreach point $points {
        lassign $point vgs vds id
        if {$vgs < [dict get $window vgs_min] - 1e-9 || $vgs > [dict get $window vgs_max] + 1e-9} { continue }
        if {$vds < [dict get $window vds_min] - 1e-9 || $vds > [dict get $window vds_max] + 1e-9} { continue }
        if {$id <= 0} {
            error "extract: a current in the fit window is not positive: $point"
        }
        lappend used $point
    }
    if {[llength $used] < [dict get $window points_min]} {
        error "extract: only [llength $used] points lie in the fit window, at least [dict get $window points_min] are needed"
    }

    # Iterate on VT, which the drain factor depends on
    set vt 0.04
    for {set pass 0} {$pass < 8} {incr pass} {
        set a {{0 0 0} {0 0 0} {0 0 0}}
        set b {0 0 0}
        foreach point $used {
            lassign $point vgs vds id
            set y [expr {log($id) - log(1.0 - exp(-$vds / $vt))}]
            set row [list 1.0 $vgs $vds]
            for {set i 0} {$i < 3} {incr i} {
                for {set j 0} {$j < 3} {incr j} {
                    lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
                }
                lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $y}]
            }
        }
        lassign [solve3 $a $b] c0 c1 c2
        if {$c1 <= 0} {
            error "extract: the fit gives a non-physical gate slope (1/VT = $c1)"
        }
        set vt [expr {1.0 / $c1}]
    }

    # Measure the residual in natural-log units
    set sum 0.0
    foreach point $used {
        lassign $point vgs vds id
        set model [expr {$c0 + $c1 * $vgs + $c2 * $vds + log(1.0 - exp(-$vds / $vt))}]
        set sum [expr {$sum + (log($id) - $model) ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $used])}]
    return [dict create is0 [expr {exp($c0) / $width}] vt $vt inv_eta [expr {$c2 / $c1}] \
        rms $rms points [llength $used]]
}

# Sum the drawn widths of a switch in an extracted netlist, dummies left out
proc drawn_widths {path} {
    if {![file readable $path]} {
        error "extract: cannot read extracted netlist $path"
    }
    set fh [open $path r]
    set widths {nmos 0.0 pmos 0.0}
    while {[gets $fh line] >= 0} {
        if {![regexp {^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_01v8_lvt\s.*\yw=(\S+)} \
                $line -> drain source type w]} { continue }
        if {$drain eq $source} { continue }
        dict set widths ${type}mos [expr {[dict get $widths ${type}mos] + $w / 2.0}]
    }
    close $fh
    return $widths
}

# Sum the wiring capacitance of a branch node: the switch cell's on node a, with a to b counted
#   twice since b moves the other way, and the branch array's on its top plate but to bot
proc wiring_cap {switch_netlist branch_netlist} {
    set total 0.0
    foreach {path node skip} [list $switch_netlist a {} $branch_netlist top bot] {
        if {![file readable $path]} {
            error "extract: cannot read extracted netlist $path"
        }
        set fh [open $path r]
        while {[gets $fh line] >= 0} {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n1 n2 value]} { continue }
            if {$n1 ne $node && $n2 ne $node} { continue }
            set other [expr {$n1 eq $node ? $n2 : $n1}]
            if {$other eq $skip} { continue }
            set weight [expr {$node eq "a" && $other eq "b" ? 2.0 : 1.0}]
            set total [expr {$total + $weight * $value}]
        }
        close $fh
    }
    return $total
}

# Read a figure 'name = number' from a bench's output
proc read_figure {path name} {
    if {![file readable $path]} {
        error "extract: cannot read bench output $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "extract: $path has no number for $name"
    }
    return $value
}

# Fit every corner and write model/params.tcl
proc extract_all {rundir netlist branch out} {
    source [file join $::model_dir corners.tcl]
    set widths [drawn_widths $netlist]
    set cwire [wiring_cap $netlist $branch]
    set params {}
    foreach corner [dict keys $::corners] {
        set entry [dict create]
        foreach device {nmos pmos} {
            set points [read_sweep [file join $rundir $corner switch_dc.dat] $device]
            dict set entry $device [fit_device $points [dict get $widths $device]]
        }
        set alpha [read_figure [file join $rundir $corner alpha.out] alpha]
        set cbranch [read_figure [file join $rundir $corner alpha.out] cbranch]
        dict set entry alpha $alpha
        dict set entry cbranch $cbranch
        dict set entry cnode [expr {$cbranch * (1.0 - $alpha) / $alpha}]
        dict set entry cwire $cwire
        dict set entry wn [dict get $widths nmos]
        dict set entry wp [dict get $widths pmos]
        dict set params $corner $entry
    }
    set fh [open $out w]
    puts $fh "# Switch parameters per corner"
    puts $fh "# Generated by model/extract.tcl from the sweeps of model/sweep.tcl on the extracted"
    puts $fh "# xc_switch and xc_branch: do not edit. Is0 is in A per um of width, VT in V, C in F."
    puts $fh "set ::params \{"
    dict for {corner entry} $params {
        puts $fh "    $corner \{"
        dict for {key value} $entry {
            puts $fh "        $key [list $value]"
        }
        puts $fh "    \}"
    }
    puts $fh "\}"
    close $fh
    return $params
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv rundir netlist branch out
    if {$out eq ""} {
        set rundir build/model
        set netlist build/extracted/xc_switch.spice
        set branch build/extracted/xc_branch.spice
        set out model/params.tcl
    }
    if {[catch {extract_all $rundir $netlist $branch $out} params]} {
        puts stderr $params
        exit 1
    }
    dict for {corner entry} $params {
        foreach device {nmos pmos} {
            set d [dict get $entry $device]
            puts [format "%-8s %s  Is0 %.3e A/um  VT %.2f mV  1/eta %.4f  rms %.3f over %d points" \
                $corner $device [dict get $d is0] [expr {1000 * [dict get $d vt]}] [dict get $d inv_eta] \
                [dict get $d rms] [dict get $d points]]
        }
        puts [format "%-8s alpha %.4f  Cbranch %.3f pF  Cnode %.1f fF, of which wiring %.1f fF" $corner \
            [dict get $entry alpha] [expr {1e12 * [dict get $entry cbranch]}] \
            [expr {1e15 * [dict get $entry cnode]}] [expr {1e15 * [dict get $entry cwire]}]]
    }
}

#!/usr/bin/env tclsh
# Warm search: recorded levels and the load point

# Settle method
#   settle_rounds   Newton steps at most
#   settle_step     perturbation of one node, as a share of the clock amplitude
#   settle_cap      greatest move of a node in one step, as a share of the clock amplitude
#   settle_load     the load that the held load rows judge
#   settle_floor    the least current that the tolerance is taken at, which the search for the
#                   open point sets, since the pump delivers nothing there
set ::settle_rounds 8
set ::settle_step 0.002
set ::settle_cap 0.25
set ::settle_load 1e-7
set ::settle_floor 0.0

# Cycles of the first run, which brings the nodes near their periodic state, and of every later
#   run, one held window
proc settle_counts {vdd} {
    dict create first [expr {$vdd >= 0.3 ? 1000 : 2000}] window [dict get [run_counts $vdd] window]
}

# Levels of every inner node at the end of a run
proc end_levels {result} {
    set levels [dict create]
    foreach node $::inner_nodes {
        dict set levels $node [lindex [dict get $result nodes $node] 1]
    }
    return $levels
}

# Tolerance of the settle over one held window: half the held run's fall limit there
#   The limit is taken at the least current that a held row judges at the condition: the
#   delivered current, or the load where that is less.
proc settle_tolerance {delivered window} {
    set judged [expr {max(min(abs($delivered), $::settle_load), $::settle_floor)}]
    expr {0.5 * $::fall_share * $judged * $::clock_period * $window / $::branch_capacitance}
}

# Nodes that move by more than the tolerance over a window, up or down
proc moving_nodes {from to tolerance} {
    set moving {}
    foreach node $::inner_nodes {
        if {abs([dict get $to $node] - [dict get $from $node]) > $tolerance} { lappend moving $node }
    }
    return $moving
}

# Greatest move of any node between two sets of levels
proc greatest_move {from to} {
    set most 0.0
    foreach node $::inner_nodes {
        set most [expr {max($most, abs([dict get $to $node] - [dict get $from $node]))}]
    }
    return $most
}

# Solve a x = b by Gaussian elimination with partial pivoting
#   a is a list of rows. A pivot below 1e-12 of the greatest entry fails.
proc solve_linear {a b} {
    set n [llength $b]
    set scale 0.0
    foreach row $a { foreach value $row { set scale [expr {max($scale, abs($value))}] } }
    if {$scale == 0} { error "held: the settle's system is zero" }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $a $pivot $k]) < 1e-12 * $scale} { error "held: the settle's system is singular" }
        if {$pivot != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / double([lindex $a $k $k])}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / double([lindex $a $i $i])}]
    }
    return $x
}

# Newton step towards the levels that one window maps onto themselves
#   The window's sensitivity to each node comes from a run with that node raised by the step.
#   The step solves (I - J) d = y - x, and is cut so that no node moves by more than the cap.
proc newton_step {dir name x y vdd vhold drive counts header netlist flat} {
    set step [expr {$::settle_step * $vdd}]
    set columns {}
    foreach node $::inner_nodes {
        set raised $x
        dict set raised $node [expr {[dict get $x $node] + $step}]
        set run [held_once $dir $name.[string map {. _} $node] [levels_start $raised 0] $vdd $vhold $drive \
            $counts $header $netlist $flat]
        set moved [end_levels $run]
        lappend columns [lmap other $::inner_nodes {
            expr {([dict get $moved $other] - [dict get $y $other]) / $step}
        }]
    }
    set a {}
    set b {}
    foreach i $::inner_nodes k [lsequence [llength $::inner_nodes]] {
        lappend a [lmap j [lsequence [llength $::inner_nodes]] {
            expr {($k == $j ? 1.0 : 0.0) - [lindex $columns $j $k]}
        }]
        lappend b [expr {[dict get $y $i] - [dict get $x $i]}]
    }
    set d [solve_linear $a $b]
    set most 0.0
    foreach value $d { set most [expr {max($most, abs($value))}] }
    set cut [expr {min(1.0, $::settle_cap * $vdd / max($most, 1e-30))}]
    set next [dict create]
    foreach node $::inner_nodes value $d {
        dict set next $node [expr {[dict get $x $node] + $cut * $value}]
    }
    return $next
}

# Numbers 0 to n - 1
proc lsequence {n} {
    set numbers {}
    for {set i 0} {$i < $n} {incr i} { lappend numbers $i }
    return $numbers
}

# Settle one condition: solve for the levels that one held window maps onto themselves
#   A first long run brings the nodes near their periodic state. Each round then runs one held
#   window from the levels and stops once no node, up or down, moves by more than half the held
#   run's fall limit over it; otherwise a Newton step moves the levels. After settle_rounds
#   rounds the last levels are kept with their greatest move, and the held run that starts from
#   them judges whether its nodes still fall.
proc warm_condition {dir name start vdd vhold drive header netlist flat} {
    set counts [settle_counts $vdd]
    set first [dict get $counts first]
    set window [dict get $counts window]
    set result [held_once $dir $name.0 $start $vdd $vhold $drive \
        [dict create cycles $first window [expr {$first / 2}]] $header $netlist $flat]
    set x [end_levels $result]
    set runs [dict create cycles $window window [expr {$window / 2}]]
    set left ""
    for {set round 1} {$round <= $::settle_rounds} {incr round} {
        set result [held_once $dir $name.$round [levels_start $x 0] $vdd $vhold $drive $runs $header $netlist $flat]
        set y [end_levels $result]
        set tolerance [settle_tolerance [dict get $result delivered] $window]
        set left [greatest_move $x $y]
        set moving [moving_nodes $x $y $tolerance]
        puts stderr [format "warm %s round %d: delivered %.4g nA, greatest move %.3g uV over %d cycles, tolerance %.3g uV, %d nodes moving" \
            $name $round [expr {1e9 * [dict get $result delivered]}] [expr {1e6 * $left}] $window \
            [expr {1e6 * $tolerance}] [llength $moving]]
        if {![llength $moving]} {
            return [dict create levels $x delivered [dict get $result delivered] left $left converged 1]
        }
        set x [newton_step $dir $name.$round $x $y $vdd $vhold $drive $runs $header $netlist $flat]
    }
    puts stderr "warm $name: not settled after $::settle_rounds rounds"
    dict create levels $x delivered [dict get $result delivered] left $left converged 0
}

# Find the held level that delivers the load current
#   Steps of 0.2 V find a bracket, and false position with the Illinois halving closes it. With
#   no load the search ends once the bracket is narrower than open_bracket, on its lower level,
#   where the pump still delivers, and every level after the first is settled to the tolerance
#   of the current that the first one delivers.
set ::open_bracket 0.002
proc find_load_point {dir start vdd vhold drive iload header netlist flat} {
    set v $vhold
    set above {}
    set below {}
    set kept ""
    for {set step 1} {$step <= 16} {incr step} {
        set warmed [warm_condition $dir search$step $start $vdd $v $drive $header $netlist $flat]
        set i [dict get $warmed delivered]
        puts stderr [format "load point search: %.4f V delivers %.4g nA" $v [expr {1e9 * $i}]]
        if {$iload == 0 && $step == 1} { set ::settle_floor [expr {abs($i)}] }
        if {abs($i - $iload) < 0.02 * $iload} {
            return [dict create vpp $v levels [dict get $warmed levels]]
        }
        if {$i > $iload} {
            dict set warmed vpp $v
            set kept_levels $warmed
            if {$kept eq "above" && $below ne ""} { lset below 1 [expr {$iload + ([lindex $below 1] - $iload) / 2.0}] }
            set above [list $v $i]
            set kept above
        } else {
            if {$kept eq "below" && $above ne ""} { lset above 1 [expr {$iload + ([lindex $above 1] - $iload) / 2.0}] }
            set below [list $v $i]
            set kept below
        }
        if {$iload == 0 && $above ne "" && $below ne ""
            && abs([lindex $above 0] - [lindex $below 0]) < $::open_bracket} {
            return [dict create vpp [dict get $kept_levels vpp] levels [dict get $kept_levels levels]]
        }
        if {$above eq ""} {
            set next [expr {$v - 0.2}]
        } elseif {$below eq ""} {
            set next [expr {$v + 0.2}]
        } else {
            lassign $above va ia
            lassign $below vb ib
            set next [expr {$va + ($ia - $iload) * ($vb - $va) / ($ia - $ib)}]
        }
        set start [levels_start [scaled_levels [dict get $warmed levels] $v $next] 0]
        set v $next
    }
    error "held: no held level within 2% of the load current, or within $::open_bracket V of no current, was found in [expr {$step - 1}] steps"
}

# Record the levels of one warm condition, of the load point and the two output resistance points
#   about it, or of the open point
proc warm_mode {dir corner vdd vhold drive header netlist flat} {
    set start [ladder_start]
    set lines {}
    if {[signoff_value open 0]} {
        set point [find_load_point $dir $start $vdd $vhold $drive 0 $header $netlist $flat]
        set vopen [format %.4f [dict get $point vpp]]
        set moved [levels_start [scaled_levels [dict get $point levels] [dict get $point vpp] $vopen] 0]
        set warmed [warm_condition $dir open $moved $vdd $vopen $drive $header $netlist $flat]
        lappend lines [level_line $corner $drive $vdd $vopen [dict get $warmed levels]]
        lappend lines [list point $corner $vdd open $vopen]
        puts [format "vopen = %.6g" $vopen]
        puts [format "open_delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
    } elseif {[signoff_value ro 0]} {
        set iload [signoff_value iload 1e-7]
        set point [find_load_point $dir $start $vdd $vhold $drive $iload $header $netlist $flat]
        set v100 [dict get $point vpp]
        set vload [format %.4f $v100]
        set moved [levels_start [scaled_levels [dict get $point levels] $v100 $vload] 0]
        set warmed [warm_condition $dir load $moved $vdd $vload $drive $header $netlist $flat]
        lappend lines [level_line $corner $drive $vdd $vload [dict get $warmed levels]]
        lappend lines [list point $corner $vdd load $vload]
        set vlow [format %.4f [expr {$v100 - 0.05}]]
        set vhigh [format %.4f [expr {$v100 + 0.05}]]
        foreach v [list $vlow $vhigh] name {low high} {
            set moved [levels_start [scaled_levels [dict get $point levels] $v100 $v] 0]
            set warmed [warm_condition $dir $name $moved $vdd $v $drive $header $netlist $flat]
            lappend lines [level_line $corner $drive $vdd $v [dict get $warmed levels]]
            puts [format "${name}_delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
        }
        lappend lines [list ro $corner $vlow $vhigh]
        puts [format "v100 = %.6g" $v100]
    } else {
        set warmed [warm_condition $dir warm $start $vdd $vhold $drive $header $netlist $flat]
        if {![dict get $warmed converged]} {
            lappend lines [format "# %s, drive %d, vdd %s V, VPP %s V: not settled after %d rounds, a greatest move of %s uV over a window" \
                $corner [expr {int(round($drive))}] $vdd $vhold $::settle_rounds \
                [expr {[dict get $warmed left] eq "" ? "an unknown" : [format %.3g [expr {1e6 * [dict get $warmed left]}]]}]]
        }
        lappend lines [level_line $corner $drive $vdd $vhold [dict get $warmed levels]]
        puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
    }
    set fh [open [file join $dir warm.txt] w]
    puts $fh [join $lines \n]
    close $fh
}

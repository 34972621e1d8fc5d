#!/usr/bin/env tclsh
# Warm search: recorded levels and the load point

# Warm one condition: rounds of long held runs, each from the last one's end levels
#   Converged once the change of the last round, carried on at the ratio of the last two
#   rounds, leaves less than a fifth of the start margin to go. Where one slow mode leads
#   (a ratio of 0.3 to 0.99), every node is carried on along its last change by nine tenths
#   of that remainder, and the rounds go on from there. After 30 rounds the last levels are
#   kept with the estimate of what is left, and the held run that starts from them judges
#   whether its nodes still fall.
proc warm_condition {dir name start vdd vhold drive header netlist flat} {
    set cycles [expr {$vdd >= 0.3 ? 1000 : 2000}]
    set counts [dict create cycles $cycles window [expr {$cycles / 2}]]
    set tolerance [expr {0.2 * $::margin_share * $vdd}]
    set previous ""
    set left ""
    for {set round 1} {$round <= 30} {incr round} {
        set result [held_once $dir $name.$round $start $vdd $vhold $drive $counts $header $netlist $flat]
        set next [dict create]
        set steps [dict create]
        set change ""
        foreach node $::inner_nodes {
            set to [lindex [dict get $result nodes $node] 1]
            dict set next $node $to
            if {[dict get $start kind] ne "levels"} { continue }
            set step [expr {$to - [dict get $start levels $node]}]
            dict set steps $node $step
            set change [expr {$change eq "" ? abs($step) : max($change, abs($step))}]
        }
        set start [levels_start $next 0]
        set ratio [expr {$previous eq "" || $previous == 0 || $change eq "" ? "" : $change / $previous}]
        set left [expr {$ratio eq "" || $ratio >= 1 ? "" : $change * $ratio / (1 - $ratio)}]
        puts stderr [format "warm %s round %d: delivered %.4g nA, greatest change %s uV, about %s uV left" \
            $name $round [expr {1e9 * [dict get $result delivered]}] \
            [expr {$change eq "" ? "an unknown" : [format %.3g [expr {1e6 * $change}]]}] \
            [expr {$left eq "" ? "an unknown" : [format %.3g [expr {1e6 * $left}]]}]]
        if {$left ne "" && $left < $tolerance} {
            return [dict create levels $next delivered [dict get $result delivered] left $left converged 1]
        }
        set previous $change
        if {$ratio ne "" && $ratio > 0.3 && $ratio < 0.99} {
            set carry [expr {0.9 * $ratio / (1 - $ratio)}]
            dict for {node step} $steps {
                dict set start levels $node [expr {[dict get $next $node] + $carry * $step}]
            }
            set previous ""
            puts stderr [format "warm %s: carried every node on by %.2f of its last change" $name $carry]
        }
    }
    puts stderr "warm $name: not converged after 30 rounds"
    dict create levels [dict get $start levels] delivered [dict get $result delivered] left $left converged 0
}

# Find the held level that delivers the load current
#   Steps of 0.2 V find a bracket, and false position with the Illinois halving closes it.
proc find_load_point {dir start vdd vhold drive iload header netlist flat} {
    set v $vhold
    set above {}
    set below {}
    set kept ""
    for {set step 1} {$step <= 10} {incr step} {
        set warmed [warm_condition $dir search$step $start $vdd $v $drive $header $netlist $flat]
        set i [dict get $warmed delivered]
        puts stderr [format "load point search: %.4f V delivers %.4g nA" $v [expr {1e9 * $i}]]
        if {abs($i - $iload) < 0.02 * $iload} {
            return [dict create vpp $v levels [dict get $warmed levels]]
        }
        if {$i > $iload} {
            if {$kept eq "above" && $below ne ""} { lset below 1 [expr {$iload + ([lindex $below 1] - $iload) / 2.0}] }
            set above [list $v $i]
            set kept above
        } else {
            if {$kept eq "below" && $above ne ""} { lset above 1 [expr {$iload + ([lindex $above 1] - $iload) / 2.0}] }
            set below [list $v $i]
            set kept below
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
    error "held: no held level within 2% of the load current was found in 10 steps"
}

# Record the levels of one warm condition, or of the two output resistance points
proc warm_mode {dir corner vdd vhold drive header netlist flat} {
    set start [ladder_start]
    set lines {}
    if {[signoff_value ro 0]} {
        set iload [signoff_value iload 1e-7]
        set point [find_load_point $dir $start $vdd $vhold $drive $iload $header $netlist $flat]
        set v100 [dict get $point vpp]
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
            lappend lines [format "# %s, drive %d, vdd %s V, VPP %s V: not converged after 30 rounds, about %s uV left" \
                $corner [expr {int(round($drive))}] $vdd $vhold \
                [expr {[dict get $warmed left] eq "" ? "an unknown" : [format %.3g [expr {1e6 * [dict get $warmed left]}]]}]]
        }
        lappend lines [level_line $corner $drive $vdd $vhold [dict get $warmed levels]]
        puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
    }
    set fh [open [file join $dir warm.txt] w]
    puts $fh [join $lines \n]
    close $fh
}

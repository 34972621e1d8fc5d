#!/usr/bin/env tclsh
# Switch sizing by the equation (13) model

set here [file dirname [file normalize [info script]]]
source [file join $here xcmodel.tcl]

# Sizing target: the load with the monitor's share, at the output level, with the curve checked from 0 V
set ::target {ipp 110e-9 vpp 1.6 curve_step 0.1 finger 10.0 fingers_min 2 fingers_max 40}

# Evaluate one sizing at every corner: the current at the target, the least current over the
#   curve from 0 V, the output level at the target current and each device's share of Vd
#   Without full, the curve stops at the first point below the target.
proc evaluate {params wn wp {full 1}} {
    set result {}
    dict for {corner entry} $params {
        set model [pump_model $entry $wn $wp]
        set vpp [dict get $::target vpp]
        set ipp [solve_ipp $model $vpp]
        set least $ipp
        for {set v 0.0} {$v < $vpp && ($full || $least >= [dict get $::target ipp])} \
                {set v [expr {$v + [dict get $::target curve_step]}]} {
            set least [expr {min($least, [solve_ipp $model $v])}]
        }
        lassign [drive_and_drop $model $vpp $ipp] vg vd
        lassign [pair_current $model $vg $vd] peak vn vp
        dict set result $corner [dict create ipp $ipp least $least \
            vpp_at_target [solve_vpp $model [dict get $::target ipp]] \
            share_n [expr {$vd > 0 ? $vn / $vd : 0.0}] share_p [expr {$vd > 0 ? $vp / $vd : 0.0}] \
            alpha [dict get $model alpha]]
    }
    return $result
}

# Worst margin of a sizing over corners: least current over the curve against the target
proc worst_margin {evaluation} {
    set worst Inf
    dict for {corner figures} $evaluation {
        set worst [expr {min($worst, [dict get $figures least] / [dict get $::target ipp] - 1.0)}]
    }
    return $worst
}

# Pick the smallest summed width that meets the target at every corner, the smaller NMOS on a tie,
#   or the best worst margin where no sizing meets it
proc choose_size {params} {
    set finger [dict get $::target finger]
    set best {}
    set fallback {}
    for {set nn [dict get $::target fingers_min]} {$nn <= [dict get $::target fingers_max]} {incr nn 2} {
        for {set np [dict get $::target fingers_min]} {$np <= [dict get $::target fingers_max]} {incr np 2} {
            set evaluation [evaluate $params [expr {$nn * $finger}] [expr {$np * $finger}] 0]
            set margin [worst_margin $evaluation]
            set candidate [list $nn $np $margin $evaluation]
            if {$fallback eq "" || $margin > [lindex $fallback 2]} {
                set fallback $candidate
            }
            if {$margin >= 0} {
                if {$best eq "" || $nn + $np < [lindex $best 0] + [lindex $best 1] \
                        || ($nn + $np == [lindex $best 0] + [lindex $best 1] && $nn < [lindex $best 0])} {
                    set best $candidate
                }
                break
            }
        }
    }
    set chosen [expr {$best ne "" ? $best : $fallback}]
    lassign $chosen nn np
    set evaluation [evaluate $params [expr {$nn * $finger}] [expr {$np * $finger}]]
    return [list [expr {$best ne "" ? "met" : "unmet"}] $nn $np [worst_margin $evaluation] $evaluation]
}

# Print the table of one sizing
proc report {status nn np margin evaluation} {
    set finger [dict get $::target finger]
    puts [format "sizing: %s, NMOS %d fingers (%.0f um), PMOS %d fingers (%.0f um), worst margin %+.1f%%" \
        $status $nn [expr {$nn * $finger}] $np [expr {$np * $finger}] [expr {100 * $margin}]]
    puts [format "%-8s %7s %10s %10s %10s %9s %9s" corner alpha "Ipp(1.6V)" "least" "Vpp(110n)" "Vd NMOS" "Vd PMOS"]
    dict for {corner figures} $evaluation {
        puts [format "%-8s %7.4f %8.1f nA %7.1f nA %8.3f V %8.0f%% %8.0f%%" $corner [dict get $figures alpha] \
            [expr {1e9 * [dict get $figures ipp]}] [expr {1e9 * [dict get $figures least]}] \
            [dict get $figures vpp_at_target] [expr {100 * [dict get $figures share_n]}] \
            [expr {100 * [dict get $figures share_p]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $here params.tcl]}]
    if {![file readable $path]} {
        puts stderr "size.tcl: cannot read the parameter file $path"
        exit 1
    }
    source $path
    lassign [choose_size $::params] status nn np margin evaluation
    report $status $nn $np $margin $evaluation
    set drawn [dict get $::params tt]
    puts ""
    report drawn [expr {int([dict get $drawn wn] / 10)}] [expr {int([dict get $drawn wp] / 10)}] \
        [worst_margin [evaluate $::params [dict get $drawn wn] [dict get $drawn wp]]] \
        [evaluate $::params [dict get $drawn wn] [dict get $drawn wp]]
}

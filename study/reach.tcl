#!/usr/bin/env tclsh
# Best current at a reduced clock amplitude over a grid of switch sizes

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root model xcmodel.tcl]
source [file join $::root model params.tcl]

# Search the grid at each corner for the size that delivers most at the held level
proc best_size {entry vdd vpp nmos_fingers pmos_fingers finger} {
    set best [list 0.0 0 0]
    foreach nn $nmos_fingers {
        foreach np $pmos_fingers {
            set model [pump_model $entry [expr {$nn * $finger}] [expr {$np * $finger}] $vdd]
            set ipp [solve_ipp $model $vpp]
            if {$ipp > [lindex $best 0]} { set best [list $ipp $nn $np] }
        }
    }
    return $best
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set vdd 0.36
    set vpp 1.6
    set corners {ss_cold sf_cold}
    foreach {option value} $argv {
        switch -- $option {
            -vdd { set vdd $value }
            -vpp { set vpp $value }
            -corners { set corners [split $value ,] }
            default {
                puts stderr "reach.tcl: unknown option '$option' (use -vdd V, -vpp V or -corners A,B)"
                exit 2
            }
        }
    }
    foreach corner $corners {
        if {![dict exists $::params $corner]} {
            puts stderr "reach.tcl: no parameters for corner '$corner' in model/params.tcl"
            exit 2
        }
        set entry [dict get $::params $corner]
        lassign [best_size $entry $vdd $vpp {4 8 12 16 24 32} {2 4 6 8 12 16} 10.0] ipp nn np
        set drawn [solve_ipp [pump_model $entry 80.0 40.0 $vdd] $vpp]
        puts [format "%-8s at %.3f V and %.2f V: best %.1f nA with %d NMOS and %d PMOS fingers, drawn 8 and 4 give %.1f nA" \
            $corner $vdd $vpp [expr {$ipp * 1e9}] $nn $np [expr {$drawn * 1e9}]]
    }
}

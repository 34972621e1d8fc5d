#!/usr/bin/env tclsh
# Reference conditions study

set ::study_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::study_dir]
source [file join $::root model xcmodel.tcl]
source [file join $::study_dir pool.tcl]

# Set the reference's conditions
#   Its Vpp is scaled by 6/25, from its 25 steps to the six of this pump.
set ::conditions {
    400mV {vdd 0.4 vpp 0.6}
    200mV {vdd 0.2 vpp 0.24}
    50mV {vdd 0.05 vpp 0.048}
}
set ::corners {tt ss_cold ff_hot sf_cold}
set ::drives {trapezoid 0 sine 1}

# Set the Ro step about the scaled Vpp
set ::step_share 0.05

# Set the settling limit per window
set ::settle_share 0.01

# Set the runs at a time
set ::workers 2

# Pick the cycles of a run
#   The 50 mV and 200 mV runs at the cold corners carry picoamperes and need the longest runs.
proc run_cycles {condition corner} {
    set cold [expr {$corner in {ss_cold sf_cold}}]
    switch -- $condition {
        400mV { return 400 }
        200mV { return [expr {$cold ? 4000 : 1600}] }
        50mV { return [expr {$cold ? 4000 : 2400}] }
    }
    error "study: unknown condition '$condition'"
}

# Pick the averaging window
#   The current is averaged over the last quarter of a run and compared with the quarter before.
proc run_window {cycles} {
    expr {$cycles / 4}
}

# Give the held level of a point
proc level_vpp {condition level} {
    set vpp [dict get $::conditions $condition vpp]
    switch -- $level {
        zero { return 0.0 }
        low { return [expr {$vpp * (1.0 - $::step_share)}] }
        high { return [expr {$vpp * (1.0 + $::step_share)}] }
    }
    error "study: unknown level '$level'"
}

# Read a run's window currents
#   The held run prints the current of its last window and of the window before it, in nA. A run
#   that printed neither, printed one twice or printed a value that is not a number has failed,
#   whatever signoff said of it.
proc read_run_currents {path} {
    if {![file readable $path]} { error "study: cannot read the run output $path" }
    set text [slurp $path]
    set currents [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*delivered(_prior)?_na\M} $line -> prior]} { continue }
        set name [expr {$prior eq "" ? "last" : "prior"}]
        if {![regexp {^\s*delivered(?:_prior)?_na\s*=\s*(\S+)\s*$} $line -> value] || ![string is double -strict $value]} {
            error "study: $path line $number cannot be read: '$line'"
        }
        if {[dict exists $currents $name]} { error "study: $path prints the $name window twice" }
        dict set currents $name [expr {1e-9 * $value}]
    }
    foreach name {last prior} {
        if {![dict exists $currents $name]} { error "study: $path prints no current of the $name window" }
    }
    return $currents
}

# Read a file whole
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Find the one run output of a run folder
proc run_output {out {bench study}} {
    set logs [glob -nocomplain [file join $out spec $bench * command.log]]
    if {[llength $logs] != 1} {
        error "study: expected one run output in $out, found [llength $logs]"
    }
    lindex $logs 0
}

# Form Ro from two held points
proc ro_from_points {v1 i1 v2 i2} {
    if {$v1 == $v2} { error "study: the two points of Ro lie at the same Vpp of $v1 V" }
    if {$i1 == $i2 || ($v2 - $v1) / double($i1 - $i2) <= 0} {
        error [format "study: the current does not fall with Vpp: %.4g nA at %.4g V and %.4g nA at %.4g V" \
            [expr {1e9 * $i1}] $v1 [expr {1e9 * $i2}] $v2]
    }
    expr {($v2 - $v1) / double($i1 - $i2)}
}

# Form Isc, Ro and Voc = Ro Isc
#   Where Ro cannot be formed, its reason is returned under the key error in place of Ro and Voc.
proc study_figures {isc vlow ilow vhigh ihigh} {
    if {[catch {ro_from_points $vlow $ilow $vhigh $ihigh} ro]} {
        return [dict create isc $isc error $ro]
    }
    dict create isc $isc ro $ro voc [expr {$ro * $isc}]
}

# Measure a change between windows
proc change_of {last prior} {
    if {$last == 0} { return [expr {$prior == 0 ? 0.0 : Inf}] }
    expr {abs(($last - $prior) / double($last))}
}

# Form the model's figures at the simulated levels
proc model_figures {entry condition drive} {
    set vdd [dict get $::conditions $condition vdd]
    set model [pump_model $entry [dict get $entry wn] [dict get $entry wp] $vdd 6 1e6 $drive]
    set currents {}
    foreach level {zero low high} {
        lappend currents [solve_ipp $model [level_vpp $condition $level]]
    }
    lassign $currents isc ilow ihigh
    study_figures $isc [level_vpp $condition low] $ilow [level_vpp $condition high] $ihigh
}

# Form the simulated figures
#   The figures are formed from the last windows, and again from the windows before them, so
#   that their change can be seen.
proc simulated_figures {runs condition} {
    foreach window {last prior} {
        set currents {}
        foreach level {zero low high} {
            lappend currents [dict get $runs $level $window]
        }
        lassign $currents isc ilow ihigh
        set figures($window) [study_figures $isc [level_vpp $condition low] $ilow \
            [level_vpp $condition high] $ihigh]
    }
    set result $figures(last)
    foreach name {isc ro voc} {
        if {[dict exists $figures(last) $name] && [dict exists $figures(prior) $name]} {
            dict set result change_$name [change_of [dict get $figures(last) $name] [dict get $figures(prior) $name]]
        }
    }
    return $result
}

# Format a figure in its table unit
proc table_number {value scale} {
    format %.3g [expr {$value * $scale}]
}

# Format a ratio of model to simulation
#   A simulated Isc that is still negative comes from nodes that are still filling from their
#   start, so no figure of that run compares with the model.
proc table_ratio {model simulated name} {
    if {![dict exists $model $name] || ![dict exists $simulated $name]} { return "" }
    if {!([dict get $simulated isc] > 0)} { return "" }
    set sim [dict get $simulated $name]
    set mod [dict get $model $name]
    if {!($sim > 0 && $mod > 0)} { return "" }
    format %.3g [expr {$mod / $sim}]
}

# Name the figures and their units
set ::units {isc {1e9 nA} ro {1e-6 MOhm} voc {1.0 V}}
set ::labels {isc Isc ro Ro voc Voc}

# Format one figure for the table
#   A simulated figure that moved by more than settle_share over the last window is marked
#   unsettled. The start holds no charge to give, so such a current reads low.
proc figure_cell {figures name} {
    if {[dict exists $figures failed]} { return "failed" }
    if {![dict exists $figures $name]} {
        if {$name eq "ro" && [dict exists $figures error] && [string match "*does not fall*" [dict get $figures error]]} {
            return "not falling"
        }
        return "none"
    }
    lassign [dict get $::units $name] scale
    set cell [table_number [dict get $figures $name] $scale]
    if {[dict exists $figures change_$name] && [dict get $figures change_$name] > $::settle_share} {
        append cell " (unsettled)"
    }
    return $cell
}

# Format the changes over the last window
proc change_cell {simulated} {
    set changes {}
    foreach name {isc ro voc} {
        if {[dict exists $simulated change_$name]} {
            lappend changes [format "%s %.2g%%" [dict get $::labels $name] [expr {100 * [dict get $simulated change_$name]}]]
        }
    }
    join $changes ", "
}

# Read the currents of a finished run folder
proc study_currents {out} {
    read_run_currents [run_output $out]
}

# Put a run's currents into words for its progress line
proc currents_words {currents} {
    format "%.5g nA, moved %.2g%% over the last window" [expr {1e9 * [dict get $currents last]}] \
        [expr {100 * [change_of [dict get $currents last] [dict get $currents prior]]}]
}

# Make the jobs of every condition, corner, drive and level, the longest first
#   cycles, when given, runs every point for that many cycles. Each job also carries its place
#   in the table.
proc study_jobs {{cycles ""}} {
    set plan {}
    foreach {condition -} $::conditions {
        foreach corner $::corners {
            foreach {drive code} $::drives {
                foreach level {zero low high} {
                    set count [expr {$cycles eq "" ? [run_cycles $condition $corner] : $cycles}]
                    set name ${corner}_${condition}_${drive}_$level
                    set vhold [format %.4f [level_vpp $condition $level]]
                    set command [list nice -n 10 signoff sim signoff/study.toml study --corner $corner \
                        --samples 0 --out build/study/$name -j 1 --at vdd=[dict get $::conditions $condition vdd] \
                        --at vstart=$vhold --at drive=$code --at cycles=$count --at window=[run_window $count]]
                    set job [pool_job $name $command build/study/$name study_currents -says {^study .*$} \
                        -summary currents_words]
                    lappend plan [list $count [dict merge $job [dict create condition $condition corner $corner \
                        drive $drive level $level]]]
                }
            }
        }
    }
    lmap entry [lsort -integer -decreasing -index 0 $plan] { lindex $entry 1 }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $::root
    source [file join $::root model params.tcl]
    set started [clock seconds]

    # Read the options
    #   -cycles N runs every point for N cycles, a quick check of the flow and not the study.
    #   -resume 1 keeps every run whose folder holds a finished run of the same command.
    set forced ""
    set resume 0
    foreach {option value} $argv {
        switch -- $option {
            -cycles {
                if {![string is integer -strict $value] || $value < 8} {
                    puts stderr "study: -cycles takes a whole number of at least 8"
                    exit 2
                }
                set forced $value
            }
            -resume { set resume [string is true -strict $value] }
            default {
                puts stderr "study: unknown option '$option' (use -cycles N or -resume 1)"
                exit 2
            }
        }
    }

    # Run the plan through signoff, each run in its own folder, the longest first
    set jobs [study_jobs $forced]
    set total [llength $jobs]
    puts "study: $total runs on the extracted pump, $::workers at a time, in build/study"
    flush stdout
    set result [pool_run $jobs -workers $::workers -resume $resume -prefix study]
    set reused [llength [dict get $result kept]]
    set failures [dict keys [dict get $result failures]]

    # Sort the currents of every run by condition, corner, drive and level
    #   A failed run stands for its whole figure set, with its reason.
    set results [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        set place [list [dict get $job condition] [dict get $job corner] [dict get $job drive]]
        if {[dict exists $result figures $name]} {
            dict set results {*}$place [dict get $job level] [dict get $result figures $name]
        } else {
            dict set results {*}$place failed [dict get $result failures $name]
        }
    }

    # Form the figures of both sides
    set rows {}
    foreach {condition -} $::conditions {
        foreach corner $::corners {
            set entry [dict get $::params $corner]
            foreach {drive -} $::drives {
                if {[catch {model_figures $entry $condition $drive} model]} {
                    set model [dict create error $model]
                }
                set runs [dict get $results $condition $corner $drive]
                if {[dict exists $runs failed]} {
                    set simulated [dict create failed [dict get $runs failed]]
                } else {
                    set simulated [simulated_figures $runs $condition]
                }
                lappend rows [list $condition $corner $drive $model $simulated]
            }
        }
    }

    # Write the table
    set lines [list ".. Generated by study/model_study.tcl (make study) on [clock format $started -format %Y-%m-%d]: do not edit."]
    if {$forced ne ""} { lappend lines ".. Every run took $forced cycles (-cycles $forced), a check of the flow and not the study." }
    if {$reused} { lappend lines ".. $reused of the $total runs were kept from an earlier run in build/study (-resume 1)." }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Condition" "     - Corner" "     - Drive"
    foreach name {isc ro voc} {
        lassign [dict get $::units $name] scale unit
        set label [dict get $::labels $name]
        lappend lines "     - $label model ($unit)" "     - $label simulated ($unit)" "     - $label ratio"
    }
    lappend lines "     - Change over the last window"
    foreach row $rows {
        lassign $row condition corner drive model simulated
        set vdd [dict get $::conditions $condition vdd]
        lappend lines [format "   * - %g mV, %g V" [expr {1e3 * $vdd}] [dict get $::conditions $condition vpp]] \
            "     - $corner" "     - $drive"
        foreach name {isc ro voc} {
            lappend lines "     - [figure_cell $model $name]" "     - [figure_cell $simulated $name]" \
                "     - [table_ratio $model $simulated $name]"
        }
        lappend lines "     - [change_cell $simulated]"
    }
    set fh [open doc/generated/study_table.rst w]
    puts $fh [join $lines \n]
    close $fh

    # Print the table and every figure that could not be formed
    puts ""
    puts [format "%-6s %-8s %-9s  %-30s %-30s %-30s %s" condition corner drive "Isc (nA) model, sim, ratio" \
        "Ro (MOhm) model, sim, ratio" "Voc (V) model, sim, ratio" "change over the last window"]
    foreach row $rows {
        lassign $row condition corner drive model simulated
        set cells {}
        foreach name {isc ro voc} {
            lappend cells [format "%-30s" [join [list [figure_cell $model $name] [figure_cell $simulated $name] \
                [table_ratio $model $simulated $name]] ", "]]
        }
        puts [format "%-6s %-8s %-9s  %s %s" $condition $corner $drive [join $cells " "] [change_cell $simulated]]
    }
    foreach row $rows {
        lassign $row condition corner drive model simulated
        foreach side {model simulated} {
            foreach key {error failed} {
                if {[dict exists [set $side] $key]} { puts "$side $condition $corner $drive: [dict get [set $side] $key]" }
            }
        }
    }
    puts "study: a simulated figure that moved by more than [expr {100 * $::settle_share}]% over the last window is marked unsettled"
    puts "study: wrote doc/generated/study_table.rst after [expr {([clock seconds] - $started + 30) / 60}] minutes"

    # Fail on any run that could not be read
    if {[llength $failures]} {
        puts "study: [llength $failures] of $total runs failed: [join $failures {, }]"
        exit 1
    }
}

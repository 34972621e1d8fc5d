#!/usr/bin/env tclsh
# Monitor ramp at the corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source study/pool.tcl

# Name the crossings of the monitor beyond its signed-off corners
set ::monitor_corners {ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_room fs_hot}

# Figures of the ramp bench and their limits: least, greatest ("" for none)
set ::ramp_limits {
    v_release  {1.5 1.6}
    hysteresis {0.05 ""}
    iq_na      {"" 10}
}

# Read the figures that one ramp run printed: 'name = number' lines of its run log
#   A run folder without exactly one run, or a figure that is not a number, is an error.
proc ramp_figures {out} {
    set logs [glob -nocomplain $out/spec/ramp/*/run.log $out/spec/crossing_ramp/*/run.log]
    if {[llength $logs] != 1} {
        error "monitor_crossings.tcl: expected one ramp run in $out, found [llength $logs]"
    }
    set fh [open [lindex $logs 0] r]
    set text [read $fh]
    close $fh
    set figures [dict create]
    foreach name [dict keys $::ramp_limits] {
        if {[regexp -line "^$name = (\\S+)\$" $text -> value]} {
            if {![string is double -strict $value]} {
                error "monitor_crossings.tcl: $name in $out is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Name all thirteen conditions: the monitor's five corners and its eight crossings
set ::candidate_corners [concat {tt ss_cold ff_hot sf_cold fs_cold} $::monitor_corners]

# Make one ramp job per crossing, each in its own folder
#   The options run another configuration or bench, on the schematic, or at another ramp length
#   in cycles. The crossings' own bench is read by no row, so a run that misses one still ends.
proc monitor_jobs {args} {
    set options [dict create -config signoff/monitor_crossings.toml -bench crossing_ramp \
        -corners $::monitor_corners -out build/monitor_crossings -schematic 0 -ramp ""]
    foreach {option value} $args {
        if {![dict exists $options $option]} { error "monitor_crossings.tcl: unknown job option '$option'" }
        dict set options $option $value
    }
    set jobs {}
    foreach corner [dict get $options -corners] {
        set out [dict get $options -out]/$corner
        set command [list signoff sim [dict get $options -config] [dict get $options -bench] --corner $corner]
        if {[dict get $options -schematic]} { lappend command --schematic }
        lappend command --samples 0 --out $out -j 1
        if {[dict get $options -ramp] ne ""} { lappend command --at ramp=[dict get $options -ramp] }
        lappend jobs [pool_job $corner $command $out ramp_figures -summary [list join]]
    }
    return $jobs
}

# Judge one figure: met, missed, or not measured
proc ramp_verdict {name figures} {
    if {![dict exists $figures $name]} { return "not measured" }
    set value [dict get $figures $name]
    lassign [dict get $::ramp_limits $name] least greatest
    if {$least ne "" && $value < $least} { return "missed" }
    if {$greatest ne "" && $value > $greatest} { return "missed" }
    return "met"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

    # Read the options
    #   -resume 1 keeps every run whose folder holds a finished run of the same command.
    #   -candidate 1 runs the monitor's schematic at all thirteen conditions, and -ramp N
    #   ramps over N cycles of 1 us instead of the bench's ten million.
    set resume 0
    set candidate 0
    set ramp ""
    foreach {option value} $argv {
        switch -- $option {
            -resume { set resume $value }
            -candidate { set candidate [string is true -strict $value] }
            -ramp {
                if {![string is integer -strict $value] || $value < 1000} {
                    puts stderr "monitor_crossings.tcl: -ramp takes a whole number of cycles of at least 1000"
                    exit 2
                }
                set ramp $value
            }
            default {
                puts stderr "monitor_crossings.tcl: unknown option '$option' (use -resume 1, -candidate 1 or -ramp N)"
                exit 2
            }
        }
    }
    set corners $::monitor_corners
    set folder build/monitor_crossings
    set path doc/generated/monitor_crossings_table.rst
    set made "make monitor-crossings"
    set options {}
    if {$candidate} {
        set corners $::candidate_corners
        set folder build/monitor_candidate
        set path doc/generated/monitor_candidate_table.rst
        set made "make monitor-candidate"
        lappend options -schematic 1
    }
    if {$ramp ne ""} {
        append folder _$ramp
        set path [string map {_table.rst ""} $path]_ramp_${ramp}_table.rst
        append made " MONITOR_FLAGS=\"-ramp $ramp\""
        lappend options -ramp $ramp
    }

    # Run the ramp at each crossing, two at a time
    set jobs [monitor_jobs -corners $corners -out $folder {*}$options]
    puts "monitor_crossings.tcl: [llength $jobs] ramp runs, 2 at a time, in $folder"
    set result [pool_run $jobs -workers 2 -resume $resume -prefix monitor_crossings.tcl]

    # Write the table of every crossing and figure
    #   A run that failed is not measured, and the study then exits non-zero.
    set rate [expr {2.2 / (($ramp eq "" ? 10000000 : $ramp) * 1e-6)}]
    set fh [open $path w]
    puts $fh ".. Generated by study/monitor_crossings.tcl ($made) on [clock format [clock seconds] -format %Y-%m-%d], VPP ramped at [format %.3g $rate] V/s: do not edit."
    puts $fh ""
    puts $fh ".. list-table::"
    puts $fh "   :header-rows: 1"
    puts $fh ""
    puts $fh "   * - Corner"
    foreach name [dict keys $::ramp_limits] { puts $fh "     - $name" }
    set missed 0
    foreach corner $corners {
        set figures [dict create]
        if {[dict exists $result figures $corner]} { set figures [dict get $result figures $corner] }
        puts $fh "   * - $corner"
        foreach name [dict keys $::ramp_limits] {
            set state [ramp_verdict $name $figures]
            if {$state ne "met"} { incr missed }
            set value [expr {[dict exists $figures $name] ? [format %.4g [dict get $figures $name]] : ""}]
            puts $fh "     - $value ($state)"
        }
    }
    close $fh
    puts "monitor_crossings.tcl: wrote $path, $missed of [expr {3 * [llength $corners]}] not met"
    if {[dict size [dict get $result failures]]} { exit 1 }
}

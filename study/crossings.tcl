#!/usr/bin/env tclsh
# Corner crossings of the pump

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source study/pool.tcl

# Name the crossings and the signed-off corners
set ::crossing_corners {ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_room fs_hot}
set ::signed_corners {tt ss_cold ff_hot sf_cold fs_cold}

# Runs at each crossing: bench, the parameters of its run, and the figure that its rows judge
#   The load and open runs carry the locked rows' figures, the held runs the own rows'. The
#   benches are the crossings configuration's own, which no row reads, so a run that misses
#   still ends and its figure is judged here.
set ::crossing_runs {
    load       {crossing_load {vstart 1.6 ro 0}}                     vpp
    open       {crossing_open {vdd 0.2 vstart 0.7}}                  vpp
    held_load  {crossing_held {vdd 0.4 vstart 1.6 iload 1e-7 drive 0}} inet_na
    held_open  {crossing_held {vdd 0.2 vstart 0.7 iload 0 drive 0}}     inet_na
}

# Runs at each signed-off corner: the same benches at the lower clock amplitudes
set ::amplitude_runs {
    load_360mv      {crossing_load {vdd 0.36 vstart 1.6 ro 0}}                    vpp
    open_180mv      {crossing_open {vdd 0.18 vstart 0.7}}                         vpp
    held_load_360mv {crossing_held {vdd 0.36 vstart 1.6 iload 1e-7 drive 0}}     inet_na
    held_open_180mv {crossing_held {vdd 0.18 vstart 0.7 iload 0 drive 0}}        inet_na
}

# Limits of the runs' figures, from the rows that they back
set ::limits {
    load 1.6 open 0.7 held_load 0 held_open 0
    load_360mv 1.6 open_180mv 0.7 held_load_360mv 0 held_open_180mv 0
}

# Read the figures that one run printed: 'name = number' lines of its command log
#   A run whose driver stopped with an error, such as a held run still falling, gives none.
proc run_figures {out bench} {
    set logs [glob -nocomplain $out/spec/$bench/*/command.log]
    if {[llength $logs] != 1} {
        error "crossings.tcl: expected one run of $bench in $out, found [llength $logs]"
    }
    set figures [dict create]
    set fh [open [lindex $logs 0] r]
    set text [read $fh]
    close $fh
    if {[regexp -line {^held: (.*)$} $text -> reason]} {
        error "crossings.tcl: the run in $out failed: $reason"
    }
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# Read the one figure that a run's rows judge
proc run_figure {bench figure out} {
    set figures [run_figures $out $bench]
    if {![dict exists $figures $figure]} { error "crossings.tcl: the run in $out printed no $figure" }
    set value [dict get $figures $figure]
    if {![string is double -strict $value]} { error "crossings.tcl: the figure '$value' of $out is not a number" }
    return $value
}

# Make one job per corner and row, each in its own folder
#   The crossings take the rows at 400 mV and 200 mV, the signed-off corners those at the lower
#   clock amplitudes.
proc crossing_jobs {} {
    set jobs {}
    foreach {corners runs} [list $::crossing_corners $::crossing_runs $::signed_corners $::amplitude_runs] {
        foreach corner $corners {
            foreach {row run figure} $runs {
                lassign $run bench parameters
                set out build/crossings/$corner/$row
                set command [list signoff sim signoff/crossings.toml $bench --corner $corner --samples 0 --out $out -j 1]
                dict for {name value} $parameters { lappend command --at $name=$value }
                lappend jobs [pool_job "$corner $row" $command $out [list run_figure $bench $figure] \
                    -summary [list format "$figure = %s"]]
            }
        }
    }
    return $jobs
}

# Judge one figure against its limit: met, missed, or not measured
proc verdict {figure limit} {
    if {$figure eq ""} { return "not measured" }
    if {![string is double -strict $figure]} { error "crossings.tcl: the figure '$figure' is not a number" }
    expr {$figure >= $limit ? "met" : "missed"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

    # Read the options
    #   -resume 1 keeps every run whose folder holds a finished run of the same command.
    set resume 0
    foreach {option value} $argv {
        switch -- $option {
            -resume { set resume $value }
            default {
                puts stderr "crossings.tcl: unknown option '$option' (use -resume 1)"
                exit 2
            }
        }
    }

    # Run every corner and row, twelve at a time
    set jobs [crossing_jobs]
    puts "crossings.tcl: [llength $jobs] runs, 12 at a time, in build/crossings"
    set result [pool_run $jobs -workers 12 -resume $resume -prefix crossings.tcl]
    set figures [dict get $result figures]

    # Write the table of every crossing and row
    #   A run that failed is not measured, and the study then exits non-zero.
    set path doc/generated/crossings_table.rst
    set fh [open $path w]
    puts $fh ".. Generated by study/crossings.tcl (make crossings) on [clock format [clock seconds] -format %Y-%m-%d]: do not edit."
    puts $fh ""
    puts $fh ".. list-table::"
    puts $fh "   :header-rows: 1"
    puts $fh ""
    puts $fh "   * - Corner"
    puts $fh "     - Row"
    puts $fh "     - Figure"
    puts $fh "     - Limit"
    puts $fh "     - Verdict"
    set missed 0
    foreach job $jobs {
        lassign [dict get $job name] corner row
        set value [expr {[dict exists $figures "$corner $row"] ? [dict get $figures "$corner $row"] : ""}]
        set state [verdict $value [dict get $::limits $row]]
        if {$state ne "met"} { incr missed }
        puts $fh "   * - $corner"
        puts $fh "     - $row"
        puts $fh "     - [expr {$value eq "" ? "" : [format %.4g $value]}]"
        puts $fh "     - at least [dict get $::limits $row]"
        puts $fh "     - $state"
    }
    close $fh
    puts "crossings.tcl: wrote $path, $missed of [llength $jobs] not met"
    if {[dict size [dict get $result failures]]} { exit 1 }
}

#!/usr/bin/env tclsh
# Bench run times against the run budget

# Budget of one run in seconds of one core, by bench
#   A load run holds two more runs for its output resistance.
set ::budget {startup 90 held 60 load 60 default 20}

proc budget_of {bench} {
    if {[dict exists $::budget $bench]} { return [dict get $::budget $bench] }
    return [dict get $::budget default]
}

# Say whether a run time is within its bench's budget
proc within_budget {bench seconds} {
    expr {$seconds <= [budget_of $bench]}
}

# List the decks of a run folder: the deck that signoff wrote, or those that a command wrote
proc run_decks {dir} {
    if {[file exists [file join $dir run.sp]]} { return [list run.sp] }
    lsort [lmap path [glob -nocomplain -directory $dir *.sp] {file tail $path}]
}

# Pick one run folder per bench and condition: the first mismatch sample stands for the rest
proc run_folders {specdir} {
    if {![file isdirectory $specdir]} {
        error "timing.tcl: no sign-off runs in $specdir (run 'signoff run' first)"
    }
    set folders {}
    foreach dir [lsort [glob -nocomplain -type d [file join $specdir * *]]] {
        if {[llength [run_decks $dir]] == 0} { continue }
        set name [file tail $dir]
        if {[regexp {_sample_(\d+)$} $name -> sample] && $sample != 1} { continue }
        lappend folders $dir
    }
    if {[llength $folders] == 0} {
        error "timing.tcl: no run decks under $specdir"
    }
    return $folders
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set specdir [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/xc_pump/spec"}]
    if {[catch {run_folders $specdir} folders]} {
        puts stderr $folders
        exit 1
    }

    # Re-run each deck alone, one after the other, and time it
    set over 0
    foreach dir $folders {
        set bench [file tail [file dirname $dir]]
        set start [clock milliseconds]
        foreach deck [run_decks $dir] {
            if {[catch {exec sh -c "cd $dir && ngspice -b $deck > timing.out 2>&1"} message]} {
                puts stderr "timing.tcl: the run of $deck in $dir failed: $message"
                exit 1
            }
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set verdict [expr {[within_budget $bench $seconds] ? "within" : "OVER"}]
        if {$verdict eq "OVER"} { incr over }
        puts [format "%-8s %-28s %6.1f s  %s its budget of %d s" $bench [file tail $dir] $seconds \
            $verdict [budget_of $bench]]
    }
    puts "$over of [llength $folders] runs over their budget"
}

#!/usr/bin/env tclsh
# Run times of a sign-off run against the run budget

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] bench config.tcl]

# Budget of one run in seconds of one core, by bench
#   A load run holds two more runs for its output resistance, a sweep holds VPP at ten levels
#   in turn as held runs do, and a system run starts the pump from zero as a start-up run does.
set ::budget {startup 90 system 90 held 60 load 60 sweep 60 default 20}

# Share of each configuration in seconds of one core, checks and faults included
set ::shares {xc_pump 800 sd_pump 400 vpp_monitor 400}

proc budget_of {bench} {
    if {[dict exists $::budget $bench]} { return [dict get $::budget $bench] }
    return [dict get $::budget default]
}

# Say whether a run time is within its bench's budget
proc within_budget {bench seconds} {
    expr {$seconds <= [budget_of $bench]}
}

# Give a configuration's share
proc share_of {name} {
    if {![dict exists $::shares $name]} {
        error "timing.tcl: the run budget gives no share to the configuration '$name'"
    }
    dict get $::shares $name
}

# List the decks of a run folder: the deck that signoff wrote, or those that a command wrote
proc run_decks {dir} {
    if {[file exists [file join $dir run.sp]]} { return [list run.sp] }
    lsort [lmap path [glob -nocomplain -directory $dir *.sp] {file tail $path}]
}

# Split a run folder's name into its corner, its condition and its mismatch sample
#   The name is CORNER, CORNER_CONDITION, either with _sample_N after it. The longest corner
#   name that fits is taken, so that ss_cold is never read as ss.
proc folder_condition {name corners} {
    set sample 0
    regexp {^(.*)_sample_(\d+)$} $name -> name sample
    set found ""
    foreach corner $corners {
        if {($name eq $corner || [string match "${corner}_*" $name])
            && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "timing.tcl: the run folder '$name' starts with no corner of the configuration ([join $corners {, }])"
    }
    set condition [string range $name [expr {[string length $found] + 1}] end]
    if {$condition eq ""} { set condition - }
    list $found $condition $sample
}

# Mismatch samples timed for each sampled bench and condition
set ::timed_samples 5

# Count the run folders of each bench and condition, and keep those to time: one for each
#   corner, or the first timed_samples of the samples, whose mean stands for every sample
proc run_groups {specdir corners} {
    if {![file isdirectory $specdir]} {
        error "timing.tcl: no sign-off runs in $specdir (run 'signoff run' first)"
    }
    set groups [dict create]
    foreach dir [lsort -dictionary [glob -nocomplain -type d [file join $specdir * *]]] {
        if {[llength [run_decks $dir]] == 0} { continue }
        set bench [file tail [file dirname $dir]]
        lassign [folder_condition [file tail $dir] $corners] corner condition sample
        set key [list $bench $condition [expr {$sample > 0}]]
        if {![dict exists $groups $key]} { dict set groups $key [dict create runs 0 folders {}] }
        dict set groups $key runs [expr {[dict get $groups $key runs] + 1}]
        set label [expr {$sample > 0 ? "$corner sample $sample" : $corner}]
        if {$sample == 0 || $sample <= $::timed_samples} { dict set groups $key folders $label $dir }
    }
    if {[dict size $groups] == 0} { error "timing.tcl: no run decks under $specdir" }
    return $groups
}

# Read the processor time, user and system, that /usr/bin/time -f "%U %S" wrote
proc read_processor_time {path} {
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set last [lindex $lines end]
    if {[llength $last] != 2 || ![string is double -strict [lindex $last 0]]
        || ![string is double -strict [lindex $last 1]]} {
        error "timing.tcl: $path does not end in a line 'USER SYSTEM': '$last'"
    }
    expr {[lindex $last 0] + [lindex $last 1]}
}

# Find the ngspice start-up file that a sign-off run gave its simulations
#   signoff writes it into the run's spice folder and points SPICE_USERINIT_DIR there, so a run
#   made again without it would load the kit in another mode and take another time.
proc start_up_folder {rundir} {
    set folder [file normalize [file join $rundir spice]]
    if {![file readable [file join $folder .spiceinit]]} {
        error "timing.tcl: the sign-off run in $rundir has no ngspice start-up file spice/.spiceinit"
    }
    return $folder
}

# Run every deck of a run folder again, one at a time, and give their processor time
proc processor_seconds {dir start_up} {
    set total 0.0
    foreach deck [run_decks $dir] {
        set times [file join $dir timing.cpu]
        file delete $times
        if {[catch {
            exec env SPICE_USERINIT_DIR=$start_up sh -c \
                "cd '$dir' && /usr/bin/time -o timing.cpu -f '%U %S' ngspice -b '$deck' > timing.out 2>&1"
        } message]} {
            error "timing.tcl: the run of $deck in $dir failed: $message"
        }
        set total [expr {$total + [read_processor_time $times]}]
    }
    return $total
}

# Read the seconds of each check from a sign-off report
proc check_seconds {path} {
    if {![file readable $path]} { error "timing.tcl: cannot read the sign-off report $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[catch {json::json2dict $text} report]} { error "timing.tcl: $path is not JSON: $report" }
    if {![dict exists $report checks]} { error "timing.tcl: $path has no checks" }
    set seconds [dict create]
    dict for {check values} [dict get $report checks] {
        if {![dict exists $values seconds] || ![string is double -strict [dict get $values seconds]]} {
            error "timing.tcl: the check $check of $path gives no seconds"
        }
        dict set seconds $check [dict get $values seconds]
    }
    foreach check {spec faults} {
        if {![dict exists $seconds $check]} { error "timing.tcl: $path has no $check check" }
    }
    return $seconds
}

# Give the least and the greatest of a list of numbers
proc span {values} {
    if {![llength $values]} { error "timing.tcl: no values to span" }
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# Say whether a configuration's processor time is within its share
proc within_share {name seconds} {
    expr {$seconds <= [share_of $name]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name xc_pump
    set total ""
    set rundir ""
    foreach {option value} $argv {
        switch -- $option {
            -config { set name $value }
            -dir { set rundir $value }
            -total {
                if {![string is double -strict $value]} { puts stderr "timing.tcl: -total '$value' is not a number"; exit 1 }
                set total $value
            }
            default { puts stderr "timing.tcl: unknown option '$option' (-config NAME, -dir RUNS, -total SECONDS)"; exit 1 }
        }
    }
    if {$rundir eq ""} { set rundir [file join build signoff $name] }
    if {[catch {
        set corners [dict keys [dict get [read_configuration signoff/$name.toml] corners]]
        set checks [check_seconds [file join $rundir report.json]]
        set start_up [start_up_folder $rundir]
        set groups [run_groups [file join $rundir spec] $corners]
        share_of $name
    } message]} {
        puts stderr $message
        exit 1
    }

    # Time one run of every bench, condition and corner, alone and one after the other
    puts "Processor time of $name by bench, each run again alone ([dict size $groups] groups)"
    puts [format "%-8s %-36s %5s %14s %9s" bench condition runs "s per run" "s in all"]
    set over 0
    set spec_sum 0.0
    dict for {key group} $groups {
        lassign $key bench condition sampled
        set times {}
        dict for {label dir} [dict get $group folders] {
            if {[catch {processor_seconds $dir $start_up} seconds]} { puts stderr $seconds; exit 1 }
            if {![within_budget $bench $seconds]} {
                incr over
                puts [format "  OVER: %s %s at %s took %.1f s against its budget of %d s" $bench $condition \
                    $label $seconds [budget_of $bench]]
            }
            lappend times $seconds
        }
        set runs [dict get $group runs]
        set mean [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]
        set sum [expr {$mean * $runs}]
        set spec_sum [expr {$spec_sum + $sum}]
        lassign [span $times] least greatest
        puts [format "%-8s %-36s %5d %6.1f to %5.1f %9.0f" $bench \
            [expr {$sampled ? "$condition (samples)" : $condition}] $runs $least $greatest $sum]
    }
    puts "$over runs over their bench's budget"

    # Add the checks that signoff timed itself
    puts ""
    puts [format "%-30s %9.0f" "spec, the runs above" $spec_sum]
    foreach check [lsort [dict keys $checks]] {
        puts [format "%-30s %9.0f" "$check, as signoff timed it" [dict get $checks $check]]
    }
    set whole [expr {$total eq "" ? [tcl::mathop::+ {*}[dict values $checks]] : $total}]
    set verdict [expr {[within_share $name $whole] ? "within" : "OVER"}]
    puts [format "%s: %.0f s of processor time, %s its share of %d s" $name $whole $verdict [share_of $name]]
}

#!/usr/bin/env tclsh
# Recorded levels of the held bench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/held.tcl
source study/pool.tcl

# List the held conditions of each pump: corners, drive, amplitude, held level and search
#   The search is 0 for levels at the held level, 1 for the load point and its two output
#   resistance points, or open for the level where the pump stops delivering. The Dickson's load
#   point lies between -0.5 V and 0.5 V, so its search starts from 0.2 V.
proc pump_conditions {cell} {
    if {$cell eq "sd_pump"} {
        set signed {tt ss_cold ff_hot}
        return [list \
            [list $signed 0 0.2 0.25 0] \
            [list $signed 0 0.2 0.25 open] \
            [list $signed 0 0.4 0.2 1]]
    }
    set signed {tt ss_cold ff_hot sf_cold fs_cold}
    if {$cell eq "xc_pump_13m56"} {
        return [list \
            [list $signed 0 0.05 0.1 0] \
            [list $signed 0 0.2 0.7 0] \
            [list $signed 0 0.4 1.6 0] \
            [list $signed 0 0.4 1.5 0] \
            [list $signed 1 0.4 1.6 0] \
            [list $signed 0 0.4 1.6 1]]
    }
    set crossings {ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_room fs_hot}
    list \
        [list $signed 0 0.05 0.1 0] \
        [list $signed 0 0.2 0.7 0] \
        [list $signed 0 0.18 0.7 0] \
        [list $crossings 0 0.2 0.7 0] \
        [list $signed 0 0.4 1.6 0] \
        [list $signed 0 0.4 1.5 0] \
        [list $signed 1 0.4 1.6 0] \
        [list $signed 0 0.4 1.6 1] \
        [list $crossings 0 0.4 1.6 0] \
        [list $signed 0 0.36 1.6 0]
}

# Name the run folder of a condition
proc condition_folder {cell condition} {
    set corners [lindex $condition 0]
    return build/warm/${cell}_[lindex $corners 0]_[join [lrange $condition 1 end] _]
}

# Read the recorded levels of a condition's folder
#   Every corner of the condition must have its own run, and every run its levels.
proc condition_levels {corners out} {
    set runs [lsort [glob -nocomplain -type d $out/spec/warm/*]]
    if {[llength $runs] != [llength $corners]} {
        error "expected [llength $corners] warm runs in $out, one per corner, found [llength $runs]"
    }
    set lines {}
    foreach run $runs {
        if {![file exists $run/warm.txt]} { error "the run in $run recorded no levels" }
        foreach line [split [string trim [slurp $run/warm.txt]] \n] { lappend lines $line }
    }
    return $lines
}

# Make one job per condition, all its corners in one signoff run
proc warm_jobs {cell config conditions} {
    set jobs {}
    foreach condition $conditions {
        lassign $condition corners drive vdd vhold search
        set out [condition_folder $cell $condition]
        set command [list signoff sim $config warm --corner [join $corners ,] --samples 0 --out $out \
            -j [llength $corners] --at vdd=$vdd --at vstart=$vhold --at drive=$drive \
            --at ro=[expr {$search eq "1"}] --at open=[expr {$search eq "open"}]]
        if {[pump_freq $cell] != 1e6} { lappend command --at freq=[pump_freq $cell] }
        lappend jobs [pool_job [file tail $out] $command $out [list condition_levels $corners]]
    }
    return $jobs
}

# Name the configuration of a pump
proc pump_config {cell} {
    switch -- $cell {
        xc_pump { return signoff/crossings.toml }
        sd_pump { return signoff/sd_pump.toml }
        xc_pump_13m56 { return signoff/xc_pump_13m56.toml }
    }
    error "warm.tcl: '$cell' is not a pump with recorded levels (xc_pump, sd_pump or xc_pump_13m56)"
}

# Give the clock frequency of a pump's rows, in hertz
proc pump_freq {cell} {
    if {$cell eq "xc_pump_13m56"} { return 13.56e6 }
    return 1e6
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

    # Read the options
    #   -resume 1 keeps every condition whose folder holds a finished run of the same command.
    set cell xc_pump
    set output ""
    set resume 0
    foreach {option value} $argv {
        switch -- $option {
            -cell { set cell $value }
            -output { set output $value }
            -resume { set resume $value }
            default {
                puts stderr "warm.tcl: unknown option '$option' (use -cell xc_pump|sd_pump|xc_pump_13m56, -output FILE or -resume 1)"
                exit 2
            }
        }
    }
    if {[catch {pump_config $cell} config]} {
        puts stderr $config
        exit 2
    }
    if {$output eq ""} { set output netlist/$cell.warm }

    # Extract the pump that the levels belong to
    if {[catch {exec signoff extract $config $cell 2>@1} message]} {
        puts stderr "warm.tcl: signoff extract failed: $message"
        exit 1
    }
    set digest [netlist_digest build/extracted/$cell.spice]

    # Run every condition at its corners, four conditions at a time
    set jobs [warm_jobs $cell $config [pump_conditions $cell]]
    puts "warm.tcl: [llength $jobs] conditions of $cell, 4 at a time, in build/warm"
    set before [child_seconds]
    set result [pool_run $jobs -workers 4 -resume $resume -prefix warm.tcl -echo 1]

    # Print the processor time of the runs against the last recorded one
    #   Conditions kept by -resume cost nothing now, so the figure then covers only the others.
    set spent [expr {[child_seconds] - $before}]
    set ran [dict get $result ran]
    set last [recorded_seconds $output]
    set now [format "%.0f s on %s, %d of %d conditions run" $spent \
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] $ran [llength $jobs]]
    puts "warm.tcl: processor time of the runs $now"
    puts "warm.tcl: [expr {$last eq "" ? "the last recorded file gives no processor time" : "the last recorded run took $last s"}]"

    # Keep the recorded file whole when a condition failed
    #   A file without that condition would leave the held rows that read it with no levels.
    if {[dict size [dict get $result failures]]} {
        puts stderr "warm.tcl: [dict size [dict get $result failures]] conditions failed, $output is left as it was"
        exit 1
    }
    set lines [concat {*}[dict values [dict get $result figures]]]

    # Write the levels with the digest of the netlist they were made from
    set fh [open $output w]
    puts $fh "# Settled levels of the extracted $cell at the start of a cycle, VPP held"
    set target [dict get {xc_pump warm sd_pump warm-peer xc_pump_13m56 warm-13m56} $cell]
    puts $fh "# Generated by study/warm.tcl (make $target) from signoff sim runs of $config: do not edit."
    puts $fh "# Processor time of the runs: $now"
    puts $fh "netlist $digest"
    foreach line [lsort -unique $lines] { puts $fh $line }
    foreach line $lines {
        if {[string index $line 0] eq "#"} { puts "warm.tcl: $line" }
    }
    close $fh
    puts "warm.tcl: wrote $output"
}

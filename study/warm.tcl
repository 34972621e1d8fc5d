#!/usr/bin/env tclsh
# Recorded levels of the held bench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/held.tcl

# Held conditions of each pump: the corners, the drive, the clock amplitude, the held VPP, and
#   whether to find the output resistance points about the load current from there
#   xc_pump: the signed-off corners take every condition that a bench of theirs starts from, the
#   other crossings those of the load and open rows, and the signed-off corners also those of the
#   lower clock amplitudes of the crossings. The slowest conditions, at the lowest amplitudes,
#   come first.
#   sd_pump: the held open row at 200 mV, and the output resistance points at 400 mV, searched
#   from 0.2 V (the load point lies between -0.5 V and 0.5 V at the signed-off corners).
proc pump_conditions {cell} {
    if {$cell eq "sd_pump"} {
        set signed {tt ss_cold ff_hot}
        return [list \
            [list $signed 0 0.2 0.25 0] \
            [list $signed 0 0.4 0.2 1]]
    }
    set signed {tt ss_cold ff_hot sf_cold}
    set crossings {ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_cold fs_room fs_hot}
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

# Read the options
#   -resume 1 keeps the runs of a condition that recorded levels at every corner last time.
set cell xc_pump
set output ""
set resume 0
foreach {option value} $argv {
    switch -- $option {
        -cell { set cell $value }
        -output { set output $value }
        -resume { set resume $value }
        default {
            puts stderr "warm.tcl: unknown option '$option' (use -cell xc_pump|sd_pump, -output FILE or -resume 1)"
            exit 2
        }
    }
}
switch -- $cell {
    xc_pump { set config signoff/crossings.toml }
    sd_pump { set config signoff/sd_pump.toml }
    default {
        puts stderr "warm.tcl: '$cell' is not a pump with recorded levels (xc_pump or sd_pump)"
        exit 2
    }
}
if {$output eq ""} { set output netlist/$cell.warm }
set conditions [pump_conditions $cell]

# Extract the pump that the levels belong to
if {[catch {exec signoff extract $config $cell 2>@1} message]} {
    puts stderr "warm.tcl: signoff extract failed: $message"
    exit 1
}
set digest [netlist_digest build/extracted/$cell.spice]

# Say whether a condition's folder holds recorded levels of every run in it
proc finished {out} {
    set runs [glob -nocomplain -type d $out/spec/warm/*]
    if {[llength $runs] == 0} { return 0 }
    foreach run $runs {
        if {![file exists $run/warm.txt]} { return 0 }
    }
    return 1
}

# Run every condition at its corners, each in its own folder, four conditions at a time
set lines {}
set failed 0
set pending $conditions
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < 4} {
        set pending [lassign $pending condition]
        lassign $condition corners drive vdd vhold ro
        set out build/warm/${cell}_[lindex $corners 0]_[join [lrange $condition 1 end] _]
        if {$resume && [finished $out]} {
            puts "warm.tcl: keeping the recorded levels in $out"
            lappend running [list "" $out]
            continue
        }
        file delete -force $out
        set command [list signoff sim $config warm --corner [join $corners ,] --samples 0 --out $out \
            -j [llength $corners] --at vdd=$vdd --at vstart=$vhold --at drive=$drive --at ro=$ro]
        puts "warm.tcl: [join $command]"
        flush stdout
        set pipe [open "|$command 2>@1" r]
        fconfigure $pipe -blocking 0
        lappend running [list $pipe $out]
    }
    after 5000
    set still {}
    foreach job $running {
        lassign $job pipe out
        if {$pipe ne ""} {
            puts -nonewline [read $pipe]
            if {![eof $pipe]} { lappend still $job; continue }
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} {
                puts stderr "warm.tcl: the runs in $out failed: $message"
                set failed 1
                continue
            }
        }
        set found [glob -nocomplain $out/spec/warm/*/warm.txt]
        if {[llength $found] == 0} {
            puts stderr "warm.tcl: the runs in $out recorded no levels"
            set failed 1
        }
        foreach path [lsort $found] {
            foreach line [split [string trim [slurp $path]] \n] { lappend lines $line }
        }
    }
    set running $still
}
if {$failed} { exit 1 }

# Write the levels with the digest of the netlist they were made from
set fh [open $output w]
puts $fh "# Settled levels of the extracted $cell at the start of a cycle, VPP held"
puts $fh "# Generated by study/warm.tcl (make warm) from signoff sim runs of $config: do not edit."
puts $fh "netlist $digest"
foreach line [lsort -unique $lines] { puts $fh $line }
foreach line $lines {
    if {[string index $line 0] eq "#"} { puts "warm.tcl: $line" }
}
close $fh
puts "warm.tcl: wrote $output"

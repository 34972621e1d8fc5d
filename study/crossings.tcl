#!/usr/bin/env tclsh
# Corner crossings of the pump

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Runs at each crossing: bench, the parameters of its run, and the figure that its rows judge
#   The load and open runs carry the locked rows' figures, the held runs the own rows'.
set ::crossing_runs {
    load       {load {vstart 1.6 ro 0}}                     vpp
    open       {open {vdd 0.2 vstart 0.7}}                  vpp
    held_load  {held {vdd 0.4 vstart 1.6 iload 1e-7 drive 0}} inet_na
    held_open  {held {vdd 0.2 vstart 0.7 iload 0 drive 0}}     inet_na
}

# Runs at each signed-off corner: the same benches at the lower clock amplitudes
set ::amplitude_runs {
    load_360mv      {load {vdd 0.36 vstart 1.6 ro 0}}                    vpp
    open_180mv      {open {vdd 0.18 vstart 0.7}}                         vpp
    held_load_360mv {held {vdd 0.36 vstart 1.6 iload 1e-7 drive 0}}     inet_na
    held_open_180mv {held {vdd 0.18 vstart 0.7 iload 0 drive 0}}        inet_na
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

# Judge one figure against its limit: met, missed, or not measured
proc verdict {figure limit} {
    if {$figure eq ""} { return "not measured" }
    if {![string is double -strict $figure]} { error "crossings.tcl: the figure '$figure' is not a number" }
    expr {$figure >= $limit ? "met" : "missed"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set crossings {ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_cold fs_room fs_hot}
    set signed {tt ss_cold ff_hot sf_cold}

    # Read the options
    #   -resume 1 keeps every run of the last time that printed its figure.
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

    # Start every run in its own folder, at most twelve at a time
    set plan {}
    foreach corner $crossings {
        foreach {row run figure} $::crossing_runs { lappend plan $corner $row $run $figure }
    }
    foreach corner $signed {
        foreach {row run figure} $::amplitude_runs { lappend plan $corner $row $run $figure }
    }
    set results [dict create]
    set pending $plan
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < 12} {
            set pending [lassign $pending corner row run figure]
            lassign $run bench parameters
            set out build/crossings/$corner/$row
            if {$resume && ![catch {run_figures $out $bench} figures] && [dict exists $figures $figure]} {
                dict set results $corner $row [dict get $figures $figure]
                puts "crossings.tcl: keeping $corner $row = [dict get $figures $figure]"
                continue
            }
            file delete -force $out
            set command [list signoff sim signoff/crossings.toml $bench --corner $corner --samples 0 --out $out -j 1]
            dict for {name value} $parameters { lappend command --at $name=$value }
            puts "crossings.tcl: $corner $row"
            flush stdout
            set pipe [open "|$command 2>@1" r]
            fconfigure $pipe -blocking 0
            lappend running [list $pipe $corner $row $bench $figure $out]
        }
        after 2000
        set still {}
        foreach job $running {
            lassign $job pipe corner row bench figure out
            read $pipe
            if {![eof $pipe]} { lappend still $job; continue }
            fconfigure $pipe -blocking 1
            catch {close $pipe}
            set value ""
            if {[catch {run_figures $out $bench} figures]} {
                puts "crossings.tcl: $figures"
            } elseif {[dict exists $figures $figure]} {
                set value [dict get $figures $figure]
            }
            dict set results $corner $row $value
            puts "crossings.tcl: $corner $row = [expr {$value eq "" ? "not measured" : $value}]"
            flush stdout
        }
        set running $still
    }

    # Write the table of every crossing and row
    set fh [open doc/generated/crossings_table.rst w]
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
    set total 0
    dict for {corner rows} $results {
        dict for {row value} $rows {
            set state [verdict $value [dict get $::limits $row]]
            incr total
            if {$state ne "met"} { incr missed }
            puts $fh "   * - $corner"
            puts $fh "     - $row"
            puts $fh "     - [expr {$value eq "" ? "" : [format %.4g $value]}]"
            puts $fh "     - at least [dict get $::limits $row]"
            puts $fh "     - $state"
        }
    }
    close $fh
    puts "crossings.tcl: wrote doc/generated/crossings_table.rst, $missed of $total not met"
}

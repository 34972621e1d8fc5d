#!/usr/bin/env tclsh
# Held-output bench driver

foreach part {deck pumps levels judge ro warm} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# Start below the recorded levels by this share of the clock amplitude at 1 MHz
set ::margin_share 0.0025

# Clock frequency and period of the pumps, 1 MHz unless the run sets freq
set ::clock_freq 1e6
set ::clock_period 1e-6

# Take the clock frequency of the run
proc use_freq {freq} {
    if {![string is double -strict $freq] || $freq <= 0} {
        error "the clock frequency '$freq' is not a positive number"
    }
    set ::clock_freq $freq
    set ::clock_period [expr {1.0 / $freq}]
}

# Margin of a start below the recorded levels, by clock amplitude and period
#   The share of the amplitude holds at 1 MHz and scales with the period. At the cold corners
#   the pump gives about the same current at 13.56 MHz as at 1 MHz, so its charge per cycle, the
#   fall limit of a held run and the charge that makes a margin good within a run of a given
#   count of cycles all scale with the period. With the margin of 1 MHz the 13.56 MHz pump's
#   branches were still trading that charge in the held run's judged window (1.26 mV against a
#   limit of 447 uV at tt and 400 mV, signoff run of 2026-12-25).
proc start_margin {vdd} {
    expr {$::margin_share * $vdd * $::clock_period / 1e-6}
}

# Cycles of a run and of its averaging window, by clock amplitude
#   A run is two windows: the first lets the start's margin settle, the second is judged. At
#   200 mV and below the pump carries picoamperes at ss_cold and its nodes move slowly.
proc run_counts {vdd} {
    if {$vdd >= 0.3} { return {cycles 80 window 40} }
    return {cycles 200 window 100}
}

# Cycles of a run whose row sets its own length, with the judged window of its amplitude
#   A row may lengthen the first window (cycles = N in its at-table), never the judged one. At
#   13.56 MHz each cycle carries 13.56 times less charge than at 1 MHz, so a node that starts off
#   its periodic level by more than the start's margin takes that many more cycles to get there:
#   a Monte Carlo sample, which starts from the nominal levels and settles where its own mismatch
#   puts it. A count shorter than two windows leaves no first window and is refused.
proc row_counts {vdd cycles} {
    set counts [run_counts $vdd]
    if {$cycles eq ""} { return $counts }
    set window [dict get $counts window]
    if {![string is entier -strict $cycles] || $cycles < 2 * $window} {
        error "the run's count of cycles '$cycles' is not a whole number of at least two windows ([expr {2 * $window}])"
    }
    dict set counts cycles $cycles
    return $counts
}

# Relative tolerance of ngspice for a run, by clock amplitude and pump
proc run_reltol {vdd} {
    if {$vdd >= 0.3} { return 1e-3 }
    dict get $::pumps $::pump slow_reltol
}

# Option line of a run's tolerances, by clock amplitude and pump
#   At 200 mV and below the absolute current tolerance lies far below the picoamperes that the
#   switches carry at ss_cold. At 400 mV they carry tens of nanoamperes, and 1e-14 gave the
#   delivered current of the 1e-16 run to seven digits at fs_cold in 17% less time.
#   The load, open and sine decks set their own absolute tolerance, and take the relative one
#   alone.
proc run_options {vdd {abstol 1}} {
    set line ".option reltol=[run_reltol $vdd]"
    if {$abstol} { append line [expr {$vdd >= 0.3 ? " abstol=1e-14" : " abstol=1e-16"}] }
    list $line
}

# Assemble the held deck around the netlist's pump and its inner nodes
proc held_deck {body header netlist parameters flat} {
    set text [assemble_deck $body $header $netlist $parameters 0]
    regsub -line {^xdut clk clkb vpp 0 \S+$} $text "xdut clk clkb vpp 0 $::pump" text
    set nets [lmap node $::inner_nodes { string cat xdut. $node }]
    regsub -line {^foreach node xdut\..*$} $text "foreach node [join $nets]" text
    expr {$flat ? [flat_names $text] : $text}
}

# Run a bench deck from a start and return its printout
#   Option lines, such as a run's tolerance, go into the start file that the deck includes.
proc run_from_start {dir name body start vhold parameters header netlist flat {options {}}} {
    file mkdir $dir
    set fh [open [file join $dir $name.start.spice] w]
    puts $fh [join [concat [list [start_lines $start $vhold $flat]] $options] \n]
    close $fh
    set deck [held_deck [file join $::bench_dir $body] $header $netlist $parameters $flat]
    if {[catch {
        run_spice $dir $name [string map [list ".include start.spice" ".include $name.start.spice"] $deck]
    } output]} {
        error "held: $output"
    }
    return $output
}

# Run the held deck once from a start and read its printout
proc held_once {dir name start vdd vhold drive counts header netlist flat} {
    set parameters [dict create vdd $vdd vstart $vhold drive $drive freq $::clock_freq {*}$counts]
    parse_held [run_from_start $dir $name held.sp $start $vhold $parameters $header $netlist $flat \
        [run_options $vdd]]
}

# Run one held condition from its recorded levels and judge it
proc held_run {dir name warm corner drive vdd vhold iload header netlist flat {cycles ""}} {
    set levels [warm_levels $warm $corner $drive $vdd $vhold]
    set counts [row_counts $vdd $cycles]
    set margin [start_margin $vdd]
    set result [held_once $dir $name [levels_start $levels $margin] $vdd $vhold $drive $counts \
        $header $netlist $flat]
    set verdict [judge_held $result $iload [dict get $counts window] $::clock_period]
    dict merge $result $verdict [dict create margin $margin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[catch {
        set dir [signoff_value dir]
        set header [signoff_value header]
        set netlist [signoff_value netlist]
        set corner [signoff_value corner]
        set vdd [signoff_value vdd]
        set drive [signoff_value drive 0]
        use_freq [signoff_value freq 1e6]
        lassign [netlist_pump [slurp $netlist]] cell flat
        use_pump $cell
        set warm_path [file join $::root netlist $cell.warm]
        switch -- $mode {
            held {
                set warm [read_warm $warm_path]
                set cycles [expr {[info exists ::env(SIGNOFF_CYCLES)] ? $::env(SIGNOFF_CYCLES) : ""}]
                set run [held_run $dir held $warm $corner $drive $vdd [signoff_value vstart] \
                    [signoff_value iload 0] $header $netlist $flat $cycles]
                print_held "" $run
                set reason [unsettled_reason $run]
                if {$reason ne ""} { error "held: $reason" }
            }
            ladder {
                set counts [dict create cycles [signoff_value cycles] window [signoff_value window]]
                set run [held_once $dir held [ladder_start] $vdd [signoff_value vstart] $drive $counts \
                    $header $netlist $flat]
                puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $run delivered]}]]
                puts [format "delivered_prior_na = %.6g" [expr {1e9 * [dict get $run delivered_prior]}]]
            }
            points {
                print_ro_points [read_warm $warm_path] $dir $corner $vdd $header $netlist $flat
            }
            load - open - sine {
                set drive [expr {$mode eq "sine" ? 1 : 0}]
                set iload [signoff_value iload 1e-7]
                set warm [read_warm $warm_path]

                # Start VPP at the row's own level, or else at the recorded point of the mode
                #   The Dickson's rows give no level: its load run starts where it delivers the
                #   load, and its open run where it delivers nothing.
                if {[info exists ::env(SIGNOFF_VSTART)] && $::env(SIGNOFF_VSTART) ne ""} {
                    set vstart $::env(SIGNOFF_VSTART)
                } elseif {$mode in {load open}} {
                    set vstart [warm_point $warm $corner $vdd $mode]
                } else {
                    error "held: the sine mode needs the row's vstart"
                }
                set parameters [dict create vdd $vdd vstart $vstart freq $::clock_freq]
                if {$mode ne "open"} { dict set parameters iload $iload }
                set start [levels_start [warm_levels $warm $corner $drive $vdd $vstart] \
                    [start_margin $vdd]]
                set text [run_from_start $dir $mode $mode.sp $start $vstart $parameters $header $netlist $flat \
                    [run_options $vdd 0]]
                set printed [dict create]
                foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
                    puts "$name = $value"
                    dict set printed $name $value
                }

                # Take the output resistance at the load current on the nominal pump only
                #   A run with ro = 0, such as a crossing with no recorded points, leaves it out.
                if {$mode eq "load" && [signoff_value seed none] eq "none" && [signoff_value ro 1]} {
                    print_ro_points $warm $dir $corner $vdd $header $netlist $flat $printed
                }
            }
            warm {
                warm_mode $dir $corner $vdd [signoff_value vstart] $drive $header $netlist $flat
            }
            default { error "held: unknown mode '$mode' (held, ladder, points, load, open, sine or warm)" }
        }
    } message]} {
        puts stderr [expr {[string match "held: *" $message] ? $message : "held: $message"}]
        exit 1
    }
}

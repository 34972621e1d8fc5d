#!/usr/bin/env tclsh
# Held-output bench driver

foreach part {deck pumps levels judge ro} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# Start below the recorded levels by this share of the clock amplitude
set ::margin_share 0.0025

# Cycles of a run and of its averaging window, by clock amplitude
#   At 200 mV and below the pump carries picoamperes at ss_cold and its nodes move slowly.
proc run_counts {vdd} {
    if {$vdd >= 0.3} { return {cycles 200 window 50} }
    return {cycles 400 window 100}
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
proc run_from_start {dir name body start vhold parameters header netlist flat} {
    file mkdir $dir
    set fh [open [file join $dir $name.start.spice] w]
    puts $fh [start_lines $start $vhold $flat]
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
    set parameters [dict create vdd $vdd vstart $vhold drive $drive {*}$counts]
    parse_held [run_from_start $dir $name held.sp $start $vhold $parameters $header $netlist $flat]
}

# Run one held condition from its recorded levels and judge it
proc held_run {dir name warm corner drive vdd vhold iload header netlist flat} {
    set levels [warm_levels $warm $corner $drive $vdd $vhold]
    set counts [run_counts $vdd]
    set margin [expr {$::margin_share * $vdd}]
    set result [held_once $dir $name [levels_start $levels $margin] $vdd $vhold $drive $counts \
        $header $netlist $flat]
    set verdict [judge_held $result $iload [dict get $counts window] 1e-6]
    dict merge $result $verdict [dict create margin $margin]
}

# Warm one condition: rounds of long held runs, each from the last one's end levels
#   Converged once the change of the last round, carried on at the ratio of the last two
#   rounds, leaves less than a fifth of the start margin to go. Where one slow mode leads
#   (a ratio of 0.3 to 0.99), every node is carried on along its last change by nine tenths
#   of that remainder, and the rounds go on from there. After 30 rounds the last levels are
#   kept with the estimate of what is left, and the held run that starts from them judges
#   whether its nodes still fall.
proc warm_condition {dir name start vdd vhold drive header netlist flat} {
    set cycles [expr {$vdd >= 0.3 ? 1000 : 2000}]
    set counts [dict create cycles $cycles window [expr {$cycles / 2}]]
    set tolerance [expr {0.2 * $::margin_share * $vdd}]
    set previous ""
    set left ""
    for {set round 1} {$round <= 30} {incr round} {
        set result [held_once $dir $name.$round $start $vdd $vhold $drive $counts $header $netlist $flat]
        set next [dict create]
        set steps [dict create]
        set change ""
        foreach node $::inner_nodes {
            set to [lindex [dict get $result nodes $node] 1]
            dict set next $node $to
            if {[dict get $start kind] ne "levels"} { continue }
            set step [expr {$to - [dict get $start levels $node]}]
            dict set steps $node $step
            set change [expr {$change eq "" ? abs($step) : max($change, abs($step))}]
        }
        set start [levels_start $next 0]
        set ratio [expr {$previous eq "" || $previous == 0 || $change eq "" ? "" : $change / $previous}]
        set left [expr {$ratio eq "" || $ratio >= 1 ? "" : $change * $ratio / (1 - $ratio)}]
        puts stderr [format "warm %s round %d: delivered %.4g nA, greatest change %s uV, about %s uV left" \
            $name $round [expr {1e9 * [dict get $result delivered]}] \
            [expr {$change eq "" ? "an unknown" : [format %.3g [expr {1e6 * $change}]]}] \
            [expr {$left eq "" ? "an unknown" : [format %.3g [expr {1e6 * $left}]]}]]
        if {$left ne "" && $left < $tolerance} {
            return [dict create levels $next delivered [dict get $result delivered] left $left converged 1]
        }
        set previous $change
        if {$ratio ne "" && $ratio > 0.3 && $ratio < 0.99} {
            set carry [expr {0.9 * $ratio / (1 - $ratio)}]
            dict for {node step} $steps {
                dict set start levels $node [expr {[dict get $next $node] + $carry * $step}]
            }
            set previous ""
            puts stderr [format "warm %s: carried every node on by %.2f of its last change" $name $carry]
        }
    }
    puts stderr "warm $name: not converged after 30 rounds"
    dict create levels [dict get $start levels] delivered [dict get $result delivered] left $left converged 0
}

# Find the held level that delivers the load current
#   Steps of 0.2 V find a bracket, and false position with the Illinois halving closes it.
proc find_load_point {dir start vdd vhold drive iload header netlist flat} {
    set v $vhold
    set above {}
    set below {}
    set kept ""
    for {set step 1} {$step <= 10} {incr step} {
        set warmed [warm_condition $dir search$step $start $vdd $v $drive $header $netlist $flat]
        set i [dict get $warmed delivered]
        puts stderr [format "load point search: %.4f V delivers %.4g nA" $v [expr {1e9 * $i}]]
        if {abs($i - $iload) < 0.02 * $iload} {
            return [dict create vpp $v levels [dict get $warmed levels]]
        }
        if {$i > $iload} {
            if {$kept eq "above" && $below ne ""} { lset below 1 [expr {$iload + ([lindex $below 1] - $iload) / 2.0}] }
            set above [list $v $i]
            set kept above
        } else {
            if {$kept eq "below" && $above ne ""} { lset above 1 [expr {$iload + ([lindex $above 1] - $iload) / 2.0}] }
            set below [list $v $i]
            set kept below
        }
        if {$above eq ""} {
            set next [expr {$v - 0.2}]
        } elseif {$below eq ""} {
            set next [expr {$v + 0.2}]
        } else {
            lassign $above va ia
            lassign $below vb ib
            set next [expr {$va + ($ia - $iload) * ($vb - $va) / ($ia - $ib)}]
        }
        set start [levels_start [scaled_levels [dict get $warmed levels] $v $next] 0]
        set v $next
    }
    error "held: no held level within 2% of the load current was found in 10 steps"
}

# Record the levels of one warm condition, or of the two output resistance points
proc warm_mode {dir corner vdd vhold drive header netlist flat} {
    set start [ladder_start]
    set lines {}
    if {[signoff_value ro 0]} {
        set iload [signoff_value iload 1e-7]
        set point [find_load_point $dir $start $vdd $vhold $drive $iload $header $netlist $flat]
        set v100 [dict get $point vpp]
        set vlow [format %.4f [expr {$v100 - 0.05}]]
        set vhigh [format %.4f [expr {$v100 + 0.05}]]
        foreach v [list $vlow $vhigh] name {low high} {
            set moved [levels_start [scaled_levels [dict get $point levels] $v100 $v] 0]
            set warmed [warm_condition $dir $name $moved $vdd $v $drive $header $netlist $flat]
            lappend lines [level_line $corner $drive $vdd $v [dict get $warmed levels]]
            puts [format "${name}_delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
        }
        lappend lines [list ro $corner $vlow $vhigh]
        puts [format "v100 = %.6g" $v100]
    } else {
        set warmed [warm_condition $dir warm $start $vdd $vhold $drive $header $netlist $flat]
        if {![dict get $warmed converged]} {
            lappend lines [format "# %s, drive %d, vdd %s V, VPP %s V: not converged after 30 rounds, about %s uV left" \
                $corner [expr {int(round($drive))}] $vdd $vhold \
                [expr {[dict get $warmed left] eq "" ? "an unknown" : [format %.3g [expr {1e6 * [dict get $warmed left]}]]}]]
        }
        lappend lines [level_line $corner $drive $vdd $vhold [dict get $warmed levels]]
        puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
    }
    set fh [open [file join $dir warm.txt] w]
    puts $fh [join $lines \n]
    close $fh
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
        lassign [netlist_pump [slurp $netlist]] cell flat
        use_pump $cell
        set warm_path [file join $::root netlist $cell.warm]
        switch -- $mode {
            held {
                set warm [read_warm $warm_path]
                set run [held_run $dir held $warm $corner $drive $vdd [signoff_value vstart] \
                    [signoff_value iload 0] $header $netlist $flat]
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
                if {$cell ne "xc_pump"} { error "held: the $mode mode holds xc_pump only" }
                set drive [expr {$mode eq "sine" ? 1 : 0}]
                set vstart [signoff_value vstart]
                set iload [signoff_value iload 1e-7]
                set parameters [dict create vdd $vdd vstart $vstart]
                if {$mode ne "open"} { dict set parameters iload $iload }
                set warm [read_warm $warm_path]
                set start [levels_start [warm_levels $warm $corner $drive $vdd $vstart] \
                    [expr {$::margin_share * $vdd}]]
                set text [run_from_start $dir $mode $mode.sp $start $vstart $parameters $header $netlist $flat]
                foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
                    puts "$name = $value"
                }

                # Take the output resistance at the load current on the nominal pump only
                #   A run with ro = 0, such as a crossing with no recorded points, leaves it out.
                if {$mode eq "load" && [signoff_value seed none] eq "none" && [signoff_value ro 1]} {
                    print_ro_points $warm $dir $corner $vdd $header $netlist $flat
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

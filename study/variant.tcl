#!/usr/bin/env tclsh
# Search for the 13.56 MHz variant

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model corners.tcl]
source [file join [file dirname $here] netlist switch.tcl]
source [file join [file dirname $here] bench held.tcl]
source [file join $here pool.tcl]

# Switch layout figures that the schematic carries
#   Each finger's drain and source, shared with its neighbour, are 0.145 um long, as the
#   extracted switch gives them (ad 1.45 and pd 10.29 for a finger of 10 um).
set ::diffusion_length 0.145

# Wiring estimate of the extracted six-stage pump, per node
#   In the extracted netlist of the drawn pump each branch node couples 61 fF to its own clock
#   (taken here in proportion to the branch's units), 7 fF to vss, 14 fF to its stage's input,
#   8 fF to its output and 10 fF to the other branch, and each stage output 72 fF to vss and
#   26 fF to each neighbouring output.
set ::wiring {clock 61e-15 vss 7e-15 in 14e-15 out 8e-15 across 10e-15 output 72e-15 neighbour 26e-15}

# Tiling figures of the layout procedures, in microns
#   A unit's pitch is 26 um. The branch ring adds 3 um across and reaches 1 um above the top
#   unit, a stage is two arrays, the switch ring (19.8 um for rows of 8 fingers a device, 0.64 um
#   more per finger of the longer row, two devices a row: layout/xc_switch.tcl)
#   and two gaps of 3 um, and the chain and pump rings add 24 um across and 72 um up less one
#   stage gap. A stage reaches 6 um above the taller of its array's ring and its switch's ring,
#   whose top lies 29.45 um above the stage's origin, so a stage of arrays of two rows or more
#   is 26 um a row and 7 um tall, and one of a single row is as tall as the switch.
proc candidate_area {stages rows cols nf_n nf_p} {
    set switch_width [expr {19.81 + 2 * 0.64 * (max($nf_n, $nf_p) - 8)}]
    set width [expr {2 * (26.0 * $cols + 3.0) + $switch_width + 6.0 + 24.0}]
    set pitch [expr {max(26.0 * $rows + 1.0, 29.45) + 6.0}]
    expr {$width * (($stages - 1) * $pitch + 72.0)}
}

# Write the schematic of one candidate: switch, branch, stage and chain
#   The switch's fingers carry their drain and source areas and perimeters, and every branch
#   node and stage output carries the wiring estimate to vss.
proc candidate_netlist {stages rows cols nf_n nf_p} {
    set switch [switch_subckt $nf_n $nf_p 10.0 10.0 0.35]
    set area [format %g [expr {$::diffusion_length * 10.0}]]
    set perimeter [format %g [expr {2 * $::diffusion_length + 10.0}]]
    regsub -all -line {^(X\S+ .* w=10 l=0\.35)$} $switch "\\1 ad=$area as=$area pd=$perimeter ps=$perimeter" switch
    set lines [list "* Candidate of the 13.56 MHz search, $stages stages of $rows by $cols units" \
        "* Typed out by study/variant.tcl" $switch \
        ".include [file join $::root netlist mim_unit.spice]" "" ".subckt xc_trial_branch top bot vss"]
    for {set u 1} {$u <= $rows * $cols} {incr u} {
        lappend lines "xu$u top bot vss mim_unit"
    }
    lappend lines ".ends xc_trial_branch" "" ".subckt xc_trial_stage in out clk clkb vss" \
        "x1 in out a b vss xc_switch" "xa a clk vss xc_trial_branch" "xb b clkb vss xc_trial_branch"
    dict with ::wiring {}
    set own [expr {$clock * $rows * $cols / 4.0}]
    foreach {branch phase} {a clk b clkb} {
        lappend lines "cw${branch}_clock $branch $phase $own" "cw${branch}_vss $branch vss $vss" \
            "cw${branch}_in $branch in $in" "cw${branch}_out $branch out $out"
    }
    lappend lines "cw_across a b $across" ".ends xc_trial_stage" "" ".subckt xc_trial clk clkb vpp vss"
    for {set k 1} {$k <= $stages} {incr k} {
        set in [expr {$k == 1 ? "vss" : "n[expr {$k - 1}]"}]
        set out [expr {$k == $stages ? "vpp" : "n$k"}]
        set clocks [expr {$k % 2 ? "clk clkb" : "clkb clk"}]
        lappend lines "xs$k $in $out $clocks vss xc_trial_stage"
        if {$k < $stages} {
            set next [expr {$k == $stages - 1 ? "vpp" : "n[expr {$k + 1}]"}]
            lappend lines "cw$k n$k vss [dict get $::wiring output]" "cn$k n$k $next [dict get $::wiring neighbour]"
        }
    }
    lappend lines ".ends xc_trial"
    join $lines \n
}

# Add the clock charge count to the held deck
#   The count is that of the load bench: the positive part of each clock source's current on
#   1 fF, read over the last 20 cycles a quarter period after a cycle's start.
proc counted_body {dir} {
    set text [slurp [file join $::bench_dir held.sp]]
    set count [join [list \
        "bclk_count 0 clk_count i = \{max(-i(vclk), 0)\}" "cclk_count clk_count 0 1f" \
        "bclkb_count 0 clkb_count i = \{max(-i(vclkb), 0)\}" "cclkb_count clkb_count 0 1f" \
        ".ic v(clk_count)=0 v(clkb_count)=0" "" ".control" \
        "let q_from = (cycles - 19.75) * period" "let q_to = (cycles + 0.25) * period" \
        "meas tran clk_from find v(clk_count) at=\$&q_from" "meas tran clk_to find v(clk_count) at=\$&q_to" \
        "meas tran clkb_from find v(clkb_count) at=\$&q_from" "meas tran clkb_to find v(clkb_count) at=\$&q_to" \
        "let q_clk_pc = 1e-3 * (clk_to - clk_from) / 20" "let q_clkb_pc = 1e-3 * (clkb_to - clkb_from) / 20" \
        "echo \"q_clk_pc = \$&q_clk_pc\"" "echo \"q_clkb_pc = \$&q_clkb_pc\"" ".endc" ".end"] \n]
    set end [string last "\n.end" $text]
    if {$end < 0 || [string trim [string range $text [expr {$end + 5}] end]] ne ""} {
        error "variant: the held deck does not end with an .end line"
    }
    set text "[string range $text 0 $end]$count"
    set path [file join $dir counted.sp]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# Hold one candidate's VPP at one corner from its ladder and print its figures
proc candidate_run {dir corner stages rows cols nf_n nf_p vdd vhold iload cycles freq} {
    file mkdir $dir
    use_freq $freq
    chain_pump xc_trial $stages [expr {$rows * $cols}] xc_trial_stage
    use_pump xc_trial
    set header [file join $dir header.spice]
    set netlist [file join $dir pump.spice]
    foreach {path text} [list $header [kit_header $corner] $netlist [candidate_netlist $stages $rows $cols $nf_n $nf_p]] {
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    set parameters [dict create vdd $vdd vstart $vhold drive 0 freq $freq cycles $cycles window 100]
    set text [run_from_start $dir held [counted_body $dir] [ladder_start] $vhold $parameters $header $netlist 0 \
        [run_options $vdd]]
    set run [parse_held $text]
    foreach name {q_clk_pc q_clkb_pc} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "variant: the run printed no $name"
        }
        set q($name) $value
    }
    puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $run delivered]}]]
    puts [format "delivered_prior_na = %.6g" [expr {1e9 * [dict get $run delivered_prior]}]]
    puts [format "inet_na = %.6g" [expr {1e9 * ([dict get $run delivered] - $iload)}]]
    puts "q_clk_pc = $q(q_clk_pc)"
    puts "q_clkb_pc = $q(q_clkb_pc)"
    puts [format "p_drive_nw = %.6g" [expr {1e-3 * ($q(q_clk_pc) + $q(q_clkb_pc)) * $vdd * $freq}]]
}

# Candidates of the search: name, stages, rows and columns of units per branch, NMOS and PMOS
#   fingers. A is the drawn pump; the others trade capacitance for stages or switch fingers.
#   Each device's fingers start and end on its source (layout/xc_switch_sizes.tcl), so every
#   finger count is even.
set ::candidates {
    A {6 2 2 8 4}
    B {6 3 1 8 4}
    C {5 2 2 8 4}
    K {5 3 1 8 4}
    D {7 2 1 8 4}
    E {8 2 1 8 4}
    F {9 2 1 8 4}
    G {6 2 2 6 4}
    I {8 2 1 6 4}
    J {8 2 1 8 6}
    N {8 2 1 8 8}
    O {8 2 1 6 6}
    Q {8 2 1 10 4}
    S {8 2 1 12 4}
    T {6 2 2 4 4}
    R {8 2 1 10 6}
    V {8 2 1 12 6}
}

# Corners of the search, those of the pump's configuration with fs_cold
set ::search_corners {tt ss_cold ff_hot sf_cold fs_cold}

# Conditions of the search: clock amplitude, held VPP and load, by row
#   load holds VPP at the binding load row's 1.6 V under 100 nA; open_200mv holds it at the open
#   row's 0.7 V at 200 mV, where the pump must deliver more than nothing.
set ::conditions {
    load {vdd 0.4 vhold 1.6 iload 100e-9}
    open_200mv {vdd 0.2 vhold 0.7 iload 0}
}

# Extracted figures of the drawn pump at 1 MHz that the calibration runs are set against
#   Current delivered into VPP held, in nA, from the held rows of the sign-off run of the pump
#   (benches page, Figures): held_load is that margin plus the 100 nA load.
set ::extracted {
    load {ss_cold 167.9 sf_cold 130.1 fs_cold 115.2}
    open_200mv {ss_cold 0.323 sf_cold 0.322 fs_cold 0.238}
}

# Read the figures that one candidate run printed
proc candidate_figures {folder} {
    set path $folder.out
    if {![file exists $path]} { error "variant: $path is missing" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set figures [dict create]
    foreach name {delivered_na delivered_prior_na inet_na q_clk_pc q_clkb_pc p_drive_nw} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "variant: $path prints no $name"
        }
        if {![string is double -strict $value]} {
            error "variant: $name in $path is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Make the jobs of the search: every candidate at every corner and condition at the variant's
#   frequency, and the drawn pump at 1 MHz at the cold corners to measure the loss from this
#   schematic to the extracted pump
proc search_jobs {out cycles} {
    set jobs {}
    set script [file join $::root study variant.tcl]
    set runs {}
    dict for {name candidate} $::candidates {
        foreach condition [dict keys $::conditions] {
            foreach corner $::search_corners {
                lappend runs [list $name $condition $corner 13.56e6]
            }
        }
    }
    foreach condition [dict keys $::extracted] {
        foreach corner [dict keys [dict get $::extracted $condition]] {
            lappend runs [list A $condition $corner 1e6]
        }
    }
    foreach run $runs {
        lassign $run name condition corner freq
        set folder [file join $out [join [list $name $condition $corner [expr {$freq == 1e6 ? "1mhz" : "13m56"}]] _]]
        dict with ::conditions $condition {}
        set command [list tclsh $script run $folder $corner {*}[dict get $::candidates $name] \
            $vdd $vhold $iload $cycles $freq]
        lappend jobs [pool_job [join [lrange $run 0 2] " "][expr {$freq == 1e6 ? " 1 MHz" : ""}] \
            $command $folder candidate_figures -summary [list apply {{figures} {
                format "%.4g nA" [dict get $figures delivered_na]
            }}]]
    }
    return $jobs
}

# Measure the loss from this schematic to the extracted pump at each calibration point
#   Loss is the share of the schematic's delivered current that the extracted pump does not
#   deliver; a negative loss means the extracted pump delivers more.
proc calibration_losses {figures} {
    set losses [dict create]
    dict for {condition points} $::extracted {
        dict for {corner extracted} $points {
            set name "A $condition $corner 1 MHz"
            if {![dict exists $figures $name]} { error "variant: the calibration run $name gave no figure" }
            set schematic [dict get $figures $name delivered_na]
            if {$schematic <= 0} {
                if {$condition eq "load"} { error "variant: the calibration run $name delivered $schematic nA" }
                dict set losses $condition $corner ""
                continue
            }
            dict set losses $condition $corner [expr {1.0 - $extracted / $schematic}]
        }
    }
    return $losses
}

# Judge one candidate: the least current it delivers with the load held at 1.6 V
#   It must deliver 110 nA, the 100 nA load and 10% more, after the greatest loss measured under
#   load. The runs at 200 mV start from the ladder and at the cold corners are still far from
#   settled after the search's cycles (the drawn pump reads 2 pA there against 323 pA from its
#   recorded levels), so they are printed but not judged; the pick's open row is judged from
#   its own recorded levels.
proc candidate_verdict {name figures losses} {
    set least ""
    set corner_least ""
    foreach corner $::search_corners {
        set run "$name load $corner"
        if {![dict exists $figures $run]} { error "variant: the run $run gave no figure" }
        set value [dict get $figures $run delivered_na]
        if {$least eq "" || $value < $least} {
            set least $value
            set corner_least $corner
        }
    }
    set loss [tcl::mathfunc::max 0.0 {*}[dict values [dict get $losses load]]]
    if {$loss >= 1.0} { error "variant: the loss under load is $loss, so no schematic figure can hold" }
    set need [expr {110.0 / (1.0 - $loss)}]
    dict create least $least corner $corner_least need $need holds [expr {$least >= $need}]
}

# Format one delivered current, and say when its last window moved by more than 1% from the one
#   before (or by more than 1 pA where it is below 0.1 nA)
proc current_cell {figures} {
    set value [dict get $figures delivered_na]
    set prior [dict get $figures delivered_prior_na]
    set text [format %.4g $value]
    if {abs($value - $prior) > max(0.01 * abs($value), 0.001)} { append text ", not settled" }
    return $text
}

# Format one loss, or say that the schematic delivered nothing to set it against
proc calibration_cell {loss} {
    if {$loss eq ""} { return "none: the schematic delivered nothing" }
    format %.1f%% [expr {100.0 * $loss}]
}

# Write the search's table: each candidate's area, delivered current at each corner and
#   condition, drive power and verdict, the calibration runs, and the pick
proc write_search_table {path figures cycles} {
    set losses [calibration_losses $figures]
    set lines [list ".. Generated by study/variant.tcl (make variant-search) from held runs of $cycles cycles on the" \
        "   candidates' schematics, with drain and source areas and the wiring estimate. Do not edit." ""]
    set pick ""
    set pick_area ""
    set header [list Candidate Stages "Units a branch" "NMOS, PMOS fingers" "Area (um2)"]
    foreach condition [dict keys $::conditions] {
        foreach corner $::search_corners { lappend header "$condition $corner (nA)" }
    }
    lappend header "Drive at tt, 400 mV (nW)" Holds
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    set first 1
    foreach cell $header {
        lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
    dict for {name candidate} $::candidates {
        lassign $candidate stages rows cols nf_n nf_p
        set area [candidate_area $stages $rows $cols $nf_n $nf_p]
        set verdict [candidate_verdict $name $figures $losses]
        set holds [dict get $verdict holds]
        set row [list $name $stages [expr {$rows * $cols}] "$nf_n, $nf_p" [format %.0f $area]]
        foreach condition [dict keys $::conditions] {
            foreach corner $::search_corners {
                lappend row [current_cell [dict get $figures "$name $condition $corner"]]
            }
        }
        lappend row [format %.4g [dict get $figures "$name load tt" p_drive_nw]]
        if {$holds} {
            lappend row yes
            if {$pick eq "" || $area < $pick_area} {
                set pick $name
                set pick_area $area
            }
        } else {
            lappend row [format "no: %.4g nA at %s against %.4g nA" [dict get $verdict least] \
                [dict get $verdict corner] [dict get $verdict need]]
        }
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines "" "Calibration at 1 MHz, the drawn pump (A): schematic against extracted, in nA" "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Condition" "     - Corner" "     - Schematic" \
        "     - Extracted" "     - Loss"
    dict for {condition points} $::extracted {
        dict for {corner extracted} $points {
            lappend lines "   * - $condition" "     - $corner" \
                "     - [current_cell [dict get $figures "A $condition $corner 1 MHz"]]" "     - $extracted" \
                "     - [calibration_cell [dict get $losses $condition $corner]]"
        }
    }
    lappend lines "" [expr {$pick eq "" ? "No candidate holds every condition." : \
        "The least area that holds every condition: candidate $pick, [format %.0f $pick_area] um2."}]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $pick
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "run"} {
        if {[llength $argv] != 13} {
            puts stderr "usage: variant.tcl run DIR CORNER STAGES ROWS COLS NF_N NF_P VDD VHOLD ILOAD CYCLES FREQ"
            exit 2
        }
        if {[catch {candidate_run {*}[lrange $argv 1 end]} message]} {
            puts stderr "variant: $message"
            exit 1
        }
        exit 0
    }
    if {$mode ne "search"} {
        puts stderr "usage: variant.tcl run ... | variant.tcl search \[-workers N\] \[-resume 0|1\] \[-cycles N\]"
        exit 2
    }

    # Read the options
    set workers 2
    set resume 0
    set cycles 2000
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -workers { set workers $value }
            -resume { set resume $value }
            -cycles {
                if {![string is integer -strict $value] || $value < 300} {
                    puts stderr "variant.tcl: -cycles takes a whole number of at least 300"
                    exit 2
                }
                set cycles $value
            }
            default {
                puts stderr "variant.tcl: unknown option '$option' (use -workers N, -resume 0|1 or -cycles N)"
                exit 2
            }
        }
    }
    set out [file normalize build/variant]
    set jobs [search_jobs $out $cycles]
    puts "variant.tcl: [llength $jobs] held runs of $cycles cycles, $workers at a time, in $out"
    set result [pool_run $jobs -workers $workers -resume $resume -prefix variant.tcl]
    if {[dict size [dict get $result failures]]} {
        puts stderr "variant.tcl: [dict size [dict get $result failures]] runs failed, so no table is written"
        exit 1
    }
    if {[catch {write_search_table doc/generated/variant_search_table.rst [dict get $result figures] $cycles} message]} {
        puts stderr "variant.tcl: $message"
        exit 1
    }
    puts "variant.tcl: wrote doc/generated/variant_search_table.rst"
}

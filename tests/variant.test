# 13.56 MHz variant tests: the pump parameters, its schematic and deck writers, the chain
#   pump of the held bench and the search's reading and judging

source [file join [file dirname [info script]] common.tcl]
source study/variant.tcl
source netlist/pump.tcl
source bench/decks.tcl

set dir [scratch variant]
set saved_table $::pump_table

# Pump parameters

test variant-parameters-unknown {a pump that the table does not hold fails} -body {
    pump_parameters nokit_pump
} -returnCodes error -match glob -result {*unknown pump 'nokit_pump'*}

test variant-parameters-one-stage {one stage, just below the least stage count, fails} -body {
    set ::pump_table [dict set ::pump_table trial {stages 1 rows 2 cols 1 switch s branch b stage t chain c}]
    pump_parameters trial
} -cleanup {
    set ::pump_table $::saved_table
} -returnCodes error -match glob -result {*needs two stages or more*}

test variant-parameters-two-stages {two stages, the least stage count, pass} -body {
    set ::pump_table [dict set ::pump_table trial {stages 2 rows 2 cols 1 switch s branch b stage t chain c}]
    dict get [pump_parameters trial] stages
} -cleanup {
    set ::pump_table $::saved_table
} -result 2

test variant-parameters-no-rows {a branch of no rows fails} -body {
    set ::pump_table [dict set ::pump_table trial {stages 6 rows 0 cols 1 switch s branch b stage t chain c}]
    pump_parameters trial
} -cleanup {
    set ::pump_table $::saved_table
} -returnCodes error -match glob -result {*'0' rows of units*}

test variant-parameters-missing-key {an entry without its branch cell fails} -body {
    set ::pump_table [dict set ::pump_table trial {stages 6 rows 2 cols 1 switch s stage t chain c}]
    pump_parameters trial
} -cleanup {
    set ::pump_table $::saved_table
} -returnCodes error -match glob -result {*sets no branch*}

test variant-parameters-name {PUMP names the pump to tile, and xc_pump stands when it is unset} -body {
    set saved [array get ::env PUMP]
    unset -nocomplain ::env(PUMP)
    set plain [pump_name]
    set ::env(PUMP) xc_pump_13m56
    set named [pump_name]
    unset ::env(PUMP)
    array set ::env $saved
    list $plain $named
} -result {xc_pump xc_pump_13m56}

# Schematic writer

test variant-netlist-six {the six-stage pump's chain from its parameters is the committed one} -body {
    set written [split [dict get [pump_netlists xc_pump] xc_pump] \n]
    set committed [split [string trim [slurp netlist/xc_pump.spice]] \n]
    expr {[lrange $written 2 end] eq [lrange $committed 2 end]}
} -result 1

test variant-netlist-branch {the six-stage pump's branch from its parameters holds the committed units} -body {
    set written [dict get [pump_netlists xc_pump] xc_branch]
    set committed [slurp netlist/xc_branch.spice]
    list [regexp -all -line {^XU\d+ top bot vss mim_unit$} $written] \
        [regexp -all -line {^XU\d+ top bot vss mim_unit$} $committed]
} -result {4 4}

test variant-netlist-committed {the variant's committed schematics are what the writer gives} -body {
    set differ {}
    dict for {cell text} [pump_netlists xc_pump_13m56] {
        if {[string trim [slurp netlist/$cell.spice]] ne [string trim $text]} { lappend differ $cell }
    }
    set differ
} -result {}

test variant-netlist-stage-cells {each stage of the variant is its own stage cell, clocks swapped in turn} -body {
    set chain [dict get [pump_netlists xc_pump_13m56] xc_pump_13m56]
    set stages [dict get [pump_parameters xc_pump_13m56] stages]
    list [expr {[regexp -all -line {^xs\d+ \S+ \S+ clk clkb vss xc_stage_13m56$} $chain] == ($stages + 1) / 2}] \
        [expr {[regexp -all -line {^xs\d+ \S+ \S+ clkb clk vss xc_stage_13m56$} $chain] == $stages / 2}] \
        [regexp -line "^xs$stages \\S+ vpp " $chain]
} -result {1 1 1}

# Deck writer

test variant-decks-six {typed out for the six-stage pump, the decks read as the hand-written ones} -body {
    list [expr {[stopped_deck xc_pump 6] eq [slurp bench/stopped.sp]}] \
        [expr {[startup_deck xc_pump] eq [slurp bench/startup.sp]}]
} -result {1 1}

test variant-decks-seven {seven stages give seven latches and six outputs in the guess} -body {
    set text [stopped_deck xc_trial 7]
    list [regexp -all {v\(xdut\.n\d\)=} $text] [regexp -all -line {^let latches\[\d\] = } $text] \
        [regexp -line {^let latches = vector\(7\)$} $text] [regexp {v\(xdut\.xs7\.b\)=\{vhold\}} $text] \
        [regexp -line {^xdut clk clkb vpp 0 xc_trial$} $text]
} -result {6 7 1 1 1}

test variant-decks-committed {the variant's committed decks are what the writer gives} -body {
    set stages [dict get [pump_parameters xc_pump_13m56] stages]
    set note "* Written by bench/decks.tcl from the six-stage pump's deck: edit those, not this file."
    set differ {}
    set cycles [dict get [pump_parameters xc_pump_13m56] startup_cycles]
    foreach {kind text} [list stopped [stopped_deck xc_pump_13m56 $stages] startup [startup_deck xc_pump_13m56 $cycles]] {
        set lines [split $text \n]
        if {[slurp bench/${kind}_xc_pump_13m56.sp] ne [join [linsert $lines 1 $note] \n]} { lappend differ $kind }
    }
    set differ
} -result {}

test variant-decks-startup-length {the start-up deck runs the count of cycles it is given, and refuses none} -body {
    list [regexp -line {^\.tran \{period/10\} \{4000\*period\} uic$} [startup_deck xc_trial 4000]] \
        [catch {startup_deck xc_trial 0}]
} -result {1 1}

test variant-decks-garbled {a six-stage deck without its device line fails} -body {
    set saved $::decks_dir
    set ::decks_dir [file join $dir decks]
    file mkdir $::decks_dir
    set fh [open [file join $::decks_dir stopped.sp] w]
    puts $fh [string map {"xdut clk clkb vpp 0 xc_pump" "xdut clk clkb vpp 0 other"} [slurp bench/stopped.sp]]
    close $fh
    set status [catch {stopped_deck xc_trial 7} message]
    set ::decks_dir $saved
    list $status $message
} -result {1 {decks.tcl: the six-stage deck holds 0 of the device line, not one}}

test variant-decks-missing {a missing six-stage deck fails} -body {
    set saved $::decks_dir
    set ::decks_dir [file join $dir none]
    set status [catch {startup_deck xc_trial} message]
    set ::decks_dir $saved
    set status
} -result 1

# Chain pump of the held bench

# Read every .ic assignment of a ladder text as a dict of node to expression, with 1*ladder
#   read as ladder
proc ladder_levels {text} {
    set levels [dict create]
    foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=\{([^\}]+)\}} $text] {
        regsub {^1\*} $value {} value
        dict set levels $node $value
    }
    return $levels
}

test variant-ladder-six {the ladder typed out for six stages sets each node as the six-stage ladder file does} -body {
    set typed [ladder_levels [chain_ladder 6]]
    set file [ladder_levels [slurp bench/ladder_xc_pump.spice]]
    list [dict size $typed] [expr {[lsort -stride 2 $typed] eq [lsort -stride 2 $file]}]
} -result {18 1}

test variant-chain-pump-one {a chain pump of one stage fails} -body {
    chain_pump xc_trial 1 2 xc_trial_stage
} -returnCodes error -match glob -result {*two stages or more*}

test variant-chain-pump-nodes {a chain pump of seven stages holds six outputs, fourteen branch nodes and 14 x (2 x 1.2825 + 0.3) = 40.11 pF, rounded up} -body {
    chain_pump xc_trial 7 2 xc_trial_stage
    set nodes [dict get $::pumps xc_trial nodes]
    list [llength [lsearch -all -regexp $nodes {^n\d+$}]] [llength [lsearch -all -regexp $nodes {^xs\d+\.[ab]$}]] \
        [dict get $::pumps xc_trial capacitance]
} -result {6 14 4.1e-11}

test variant-chain-pump-table {the held bench holds the variant with the stage count of its parameters} -body {
    set stages [dict get [pump_parameters xc_pump_13m56] stages]
    expr {[llength [dict get $::pumps xc_pump_13m56 nodes]] == 3 * $stages - 1}
} -result 1

# Search: area estimate, figures, losses and verdict

test variant-area-longer-row {a PMOS row longer than the NMOS row widens the switch by 1.28 um a finger} -body {
    format %.2f [expr {([candidate_area 6 2 2 8 10] - [candidate_area 6 2 2 8 8]) / 367.0}]
} -result 2.56

test variant-area-drawn {the area estimate of the drawn pump lies within 1% of its drawn 59,062 um2} -body {
    set area [candidate_area 6 2 2 8 4]
    expr {abs($area - 59062) < 0.01 * 59062}
} -result 1

test variant-area-pick {the area estimate of the pick lies within 1% of its drawn 58,118 um2} -body {
    set parameters [pump_parameters xc_pump_13m56]
    set sizes [switch_sizes layout/xc_switch_13m56_sizes.tcl]
    set area [candidate_area [dict get $parameters stages] [dict get $parameters rows] [dict get $parameters cols] \
        [dict get $sizes nf_n] [dict get $sizes nf_p]]
    expr {abs($area - 58118) < 0.01 * 58118}
} -result 1

# Write one run's printout as candidate_run prints it
proc candidate_printout {folder delivered {skip {}}} {
    set lines {}
    foreach {name value} [list delivered_na $delivered delivered_prior_na $delivered inet_na 30.5 \
            q_clk_pc 1.2 q_clkb_pc 1.2 p_drive_nw 13000] {
        if {$name ne $skip} { lappend lines "$name = $value" }
    }
    set fh [open $folder.out w]
    puts $fh [join $lines \n]
    close $fh
}

test variant-figures-read {a run's printout reads back as its figures} -body {
    candidate_printout [file join $dir run1] 130.5
    dict get [candidate_figures [file join $dir run1]] delivered_na
} -result 130.5

test variant-figures-missing-line {a printout without the drive power fails} -body {
    candidate_printout [file join $dir run2] 130.5 p_drive_nw
    candidate_figures [file join $dir run2]
} -returnCodes error -match glob -result {*prints no p_drive_nw}

test variant-figures-garbled {a printout whose current is no number fails} -body {
    candidate_printout [file join $dir run3] abc
    candidate_figures [file join $dir run3]
} -returnCodes error -match glob -result {*delivered_na * is not a number: 'abc'}

test variant-figures-no-file {a run that printed nothing fails} -body {
    candidate_figures [file join $dir none]
} -returnCodes error -match glob -result {*is missing}

# Figures of a whole search from the least currents of one candidate under load, with the
#   calibration runs set to deliver the extracted figures times 1/(1 - loss)
proc search_figures {name currents loss} {
    set figures [dict create]
    foreach corner $::search_corners value $currents {
        dict set figures "$name load $corner" [dict create delivered_na $value delivered_prior_na $value]
        dict set figures "$name open_200mv $corner" [dict create delivered_na 1 delivered_prior_na 1]
    }
    dict for {condition points} $::extracted {
        dict for {corner extracted} $points {
            set value [expr {$extracted / (1.0 - $loss)}]
            dict set figures "A $condition $corner 1 MHz" [dict create delivered_na $value delivered_prior_na $value]
        }
    }
    return $figures
}

test variant-loss-hand {a schematic of 150 nA against the extracted 130.1 nA is a loss of 13.3%} -body {
    set figures [search_figures D {1000 200 3000 150 160} 0.0]
    dict set figures "A load sf_cold 1 MHz" delivered_na 150.0
    format %.2f [expr {100 * [dict get [calibration_losses $figures] load sf_cold]}]
} -result 13.27

test variant-verdict-just-past {at a 5% loss 115.78 nA holds and 115.77 nA does not (110 nA / 0.95 = 115.789)} -body {
    set held [candidate_verdict D [search_figures D {1000 200 3000 115.79 160} 0.05] \
        [calibration_losses [search_figures D {1000 200 3000 115.79 160} 0.05]]]
    set short [candidate_verdict D [search_figures D {1000 200 3000 115.78 160} 0.05] \
        [calibration_losses [search_figures D {1000 200 3000 115.78 160} 0.05]]]
    list [dict get $held holds] [dict get $short holds] [format %.3f [dict get $held need]]
} -result {1 0 115.789}

test variant-verdict-least-either-order {the least corner is found whichever of two unequal corners comes first} -body {
    set one [search_figures D {1000 120 3000 130 160} 0.0]
    set two [search_figures D {1000 130 3000 120 160} 0.0]
    list [dict get [candidate_verdict D $one [calibration_losses $one]] corner] \
        [dict get [candidate_verdict D $two [calibration_losses $two]] corner]
} -result {ss_cold sf_cold}

test variant-verdict-greatest-loss-either-order {the greatest calibration loss sets the need, whichever corner holds it} -body {
    set figures [search_figures D {1000 200 3000 150 160} 0.0]
    set one [dict create load {ss_cold 0.10 sf_cold 0.02 fs_cold 0.0} open_200mv {}]
    set two [dict create load {ss_cold 0.02 sf_cold 0.0 fs_cold 0.10} open_200mv {}]
    list [format %.2f [dict get [candidate_verdict D $figures $one] need]] \
        [format %.2f [dict get [candidate_verdict D $figures $two] need]]
} -result {122.22 122.22}

test variant-verdict-missing-run {a candidate with a corner that gave no figure fails} -body {
    set figures [search_figures D {1000 200 3000 150 160} 0.0]
    dict unset figures "D load fs_cold"
    candidate_verdict D $figures [calibration_losses $figures]
} -returnCodes error -match glob -result {*D load fs_cold gave no figure}

test variant-calibration-empty {a calibration run under load that delivered nothing fails} -body {
    set figures [search_figures D {1000 200 3000 150 160} 0.0]
    dict set figures "A load ss_cold 1 MHz" delivered_na -1.0
    calibration_losses $figures
} -returnCodes error -match glob -result {*delivered -1.0 nA}

cleanupTests

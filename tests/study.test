# Study tests: reading the held runs and forming Isc, Ro and Voc

source [file join [file dirname [info script]] common.tcl]
source study/model_study.tcl

set dir [scratch study]

# Write a run output into the scratch folder
proc run_text {name lines} {
    set path [file join $::dir $name]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Check figures against a hand calculation
#   Isc is 100 nA. The currents at 0.57 V and 0.63 V are 90 nA and 88 nA, so
#   Ro = 0.06 V / 2 nA = 30 MOhm and Voc = 30 MOhm * 100 nA = 3.0 V.

test study-hand-figures {known currents give the hand-calculated Ro and Voc} -body {
    set figures [study_figures 100e-9 0.57 90e-9 0.63 88e-9]
    list [format %.4g [dict get $figures isc]] [format %.4g [dict get $figures ro]] \
        [format %.4g [dict get $figures voc]]
} -result {1e-07 3e+07 3}

test study-ro-either-order {Ro is the same with the two points in either order} -body {
    set forward [ro_from_points 0.57 90e-9 0.63 88e-9]
    set backward [ro_from_points 0.63 88e-9 0.57 90e-9]
    list [format %.6g $forward] [expr {$forward == $backward}]
} -result {3e+07 1}

test study-ro-not-positive {a current that rises with Vpp fails with a clear message} -body {
    ro_from_points 0.57 88e-9 0.63 90e-9
} -returnCodes error -result "study: the current does not fall with Vpp: 88 nA at 0.57 V and 90 nA at 0.63 V"

test study-ro-flat {a current that does not move with Vpp fails} -body {
    ro_from_points 0.57 90e-9 0.63 90e-9
} -returnCodes error -match glob -result "study: the current does not fall with Vpp*"

test study-figures-keep-reason {a figure set whose Ro cannot be formed keeps Isc and the reason} -body {
    set figures [study_figures 100e-9 0.57 88e-9 0.63 90e-9]
    list [format %.4g [dict get $figures isc]] [dict exists $figures ro] [dict exists $figures voc] \
        [string match "study: the current does not fall*" [dict get $figures error]]
} -result {1e-07 0 0 1}

test study-levels {the held levels are 0 V and the scaled Vpp less and plus 5%} -body {
    lmap level {zero low high} { format %.4f [level_vpp 400mV $level] }
} -result {0.0000 0.5700 0.6300}

# Read a run's output

test study-read-run {the two window currents are read from a run output} -body {
    set path [run_text good.log {
        "No. of Data Rows : 12960"
        "delivered_na = 470.5143266205"
        "delivered_prior_na = 470.5803301144"
        "Note: Simulation executed from .control section"
    }]
    set currents [read_run_currents $path]
    list [format %.13g [dict get $currents last]] [format %.13g [dict get $currents prior]]
} -result {4.705143266205e-07 4.705803301144e-07}

test study-read-missing {a missing run output fails with a clear message} -body {
    read_run_currents [file join $dir absent.log]
} -returnCodes error -match glob -result "study: cannot read the run output *absent.log"

test study-read-garbled {a garbled current line fails with its line number} -body {
    read_run_currents [run_text garbled.log {"delivered_prior_na = 470" "delivered_na = 470x"}]
} -returnCodes error -match glob -result "study: *garbled.log line 2 cannot be read: 'delivered_na = 470x'"

test study-read-empty-value {a current line without a value fails} -body {
    read_run_currents [run_text blank.log {"delivered_na =" "delivered_prior_na = 470"}]
} -returnCodes error -match glob -result "study: *blank.log line 1 cannot be read: 'delivered_na ='"

test study-read-nothing {a run that printed no current fails} -body {
    read_run_currents [run_text nothing.log {"Error: no such vector count" "delivered_prior_na = 470"}]
} -returnCodes error -match glob -result "study: *nothing.log prints no current of the last window"

test study-read-twice {a run that printed a current twice fails} -body {
    read_run_currents [run_text twice.log {"delivered_na = 1" "delivered_prior_na = 1" "delivered_na = 2"}]
} -returnCodes error -match glob -result "study: *twice.log prints the last window twice"

test study-run-output-none {a run folder without a run output fails} -body {
    file mkdir [file join $dir empty_run spec study]
    run_output [file join $dir empty_run]
} -returnCodes error -match glob -result "study: expected one run output in *empty_run, found 0"

test study-change {the change over the last window is relative to the last window} -body {
    list [format %.4g [change_of 2.0 1.9]] [change_of 2.0 2.0] [change_of 0.0 1.0]
} -result {0.05 0.0 Inf}

# Jobs of the study

test study-jobs {the study runs every condition, corner, drive and level once, the longest first} -body {
    set jobs [study_jobs]
    set first [lindex $jobs 0]
    set cycles [lmap job $jobs { lindex [split [lindex [dict get $job command] end-2] =] 1 }]
    list [llength $jobs] [dict get $first name] [dict get $first command] \
        [expr {$cycles eq [lsort -integer -decreasing $cycles]}] [llength [lsort -unique [lmap job $jobs { dict get $job folder }]]]
} -result {72 ss_cold_200mV_trapezoid_zero {nice -n 10 signoff sim signoff/study.toml study --corner ss_cold --samples 0 --out build/study/ss_cold_200mV_trapezoid_zero -j 1 --at vdd=0.2 --at vstart=0.0000 --at drive=0 --at cycles=4000 --at window=1000} 1 72}

test study-jobs-quick {a forced cycle count runs every point for that count} -body {
    lsort -unique [lmap job [study_jobs 8] { lrange [dict get $job command] end-2 end }]
} -result {{cycles=8 --at window=2}}

test study-job-reader {a job's reader gives the currents of its finished folder, and fails on an empty one} -body {
    set out [file join $dir job]
    file mkdir [file join $out spec study tt]
    run_text [file join job spec study tt command.log] {"delivered_na = 1" "delivered_prior_na = 1.1"}
    file mkdir [file join $dir nojob spec study]
    list [dict map {key value} [study_currents $out] { format %.6g $value }] [catch {study_currents [file join $dir nojob]} message] \
        [string match "study: expected one run output in *nojob, found 0" $message]
} -result {{last 1e-09 prior 1.1e-09} 1 1}

# Format the table cells

test study-unsettled-mark {a simulated figure that moved by more than 1% is marked unsettled} -body {
    set simulated [dict create isc 1e-9 ro 1e9 voc 1.0 change_isc 0.02 change_ro 0.005 change_voc 0.0]
    list [figure_cell $simulated isc] [figure_cell $simulated ro] [figure_cell $simulated voc]
} -result {{1 (unsettled)} 1e+03 1}

test study-cell-failed {a failed run shows as failed, never as a number} -body {
    set simulated [dict create failed "study: signoff failed on a run"]
    list [figure_cell $simulated isc] [table_ratio [dict create isc 1e-9] $simulated isc]
} -result {failed {}}

test study-cell-not-falling {a Ro that could not be formed says why} -body {
    figure_cell [study_figures 100e-9 0.57 88e-9 0.63 90e-9] ro
} -result {not falling}

test study-ratio {the ratio is model over simulation} -body {
    table_ratio [dict create isc 1e-9] [dict create isc 4e-9] isc
} -result 0.25

test study-ratio-negative {a simulated Isc that is still negative gives no ratio in its row} -body {
    set model [dict create isc 3e-12 ro 1e11 voc 0.3]
    set simulated [dict create isc -2e-12 ro 1e12 voc -2.0]
    lmap name {isc ro voc} { table_ratio $model $simulated $name }
} -result {{} {} {}}

# Form the model's figures

test study-model-figures {the model gives Isc, Ro and Voc = Ro Isc at tt and 400 mV} -body {
    source model/params.tcl
    set figures [model_figures [dict get $::params tt] 400mV trapezoid]
    list [expr {[dict get $figures isc] > 0}] [expr {[dict get $figures ro] > 0}] \
        [expr {abs([dict get $figures voc] / ([dict get $figures ro] * [dict get $figures isc]) - 1) < 1e-12}]
} -result {1 1 1}

test study-model-nokit {a corner the parameters do not hold fails} -body {
    source model/params.tcl
    model_figures [dict get $::params nokit] 400mV trapezoid
} -returnCodes error -match glob -result "key \"nokit\" not known in dictionary"

# Check the count of a study run
#   A stand-in pump in flat names feeds 2 pA into VPP and couples the clock into it through 1 pF,
#   whose displacement current at each edge is some microamperes. The held bench's ladder mode,
#   which every study run takes, must give back the 2 pA over whole cycles with either drive, as
#   the study reads it.
proc study_stand_in {} {
    set lines [list "* Study count check" ".subckt xc_pump clk clkb vpp vss"]
    for {set k 1} {$k <= 6} {incr k} {
        set out [expr {$k == 6 ? "vpp" : "n$k"}]
        lassign [expr {$k % 2 ? {clk clkb} : {clkb clk}}] clock_a clock_b
        lappend lines "ca$k xs${k}_a $clock_a 5p" "cb$k xs${k}_b $clock_b 5p" "rout$k $out vss 1e15"
    }
    lappend lines "ccouple clk vpp 1p" "ifeed vss vpp 2p" ".ends xc_pump"
}

test study-ladder-count {a study run gives back a known current under both drives} -body {
    set result {}
    foreach drive {0 1} {
        set output [held_ladder_run [file join $::dir count_$drive] [study_stand_in] \
            [dict create vdd 0.05 vstart 0.048 drive $drive cycles 40 window 10]]
        set currents [read_run_currents [run_text count_$drive.log [split $output \n]]]
        lappend result [format %.4f [expr {1e12 * [dict get $currents last]}]] \
            [format %.4f [expr {1e12 * [dict get $currents prior]}]]
    }
    set result
} -result {2.0000 2.0000 2.0000 2.0000}

cleanupTests

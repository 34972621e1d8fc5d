# Crossing and mismatch study tests

source [file join [file dirname [info script]] common.tcl]
source study/crossings.tcl
source study/mc400.tcl

set dir [scratch crossings]

# Write a command log of one run under a signoff sim folder
proc write_log {out bench run text} {
    file mkdir [file join $out spec $bench $run]
    set fh [open [file join $out spec $bench $run command.log] w]
    puts -nonewline $fh $text
    close $fh
}

# Verdicts of the crossing table

test crossings-verdict-limits {a figure just past its limit misses, one on it is met} -body {
    list [verdict 1.5999 1.6] [verdict 1.6 1.6] [verdict -0.001 0] [verdict 0.001 0] [verdict "" 0.7]
} -result {missed met missed met {not measured}}

test crossings-verdict-garbled {a figure that is not a number fails} -body {
    verdict 1.6x 1.6
} -returnCodes error -result "crossings.tcl: the figure '1.6x' is not a number"

test crossings-run-figures {the figures of a run are read from its command log} -body {
    set out [file join $dir good]
    write_log $out held sf_cold "inet_na = 20.5\ndelivered_na = 120.5\n"
    run_figures $out held
} -result {inet_na 20.5 delivered_na 120.5}

test crossings-run-failed {a held run that stopped with an error gives no figure} -body {
    set out [file join $dir failed]
    write_log $out held sf_cold "inet_na = 20.5\nheld: inner nodes still falling over the window: n3\n"
    run_figures $out held
} -returnCodes error -match glob -result "*failed: inner nodes still falling over the window: n3"

test crossings-run-missing {a folder with no run fails} -body {
    run_figures [file join $dir absent] held
} -returnCodes error -match glob -result "crossings.tcl: expected one run of held in *absent, found 0"

test crossings-run-figure {the figure that a run's rows judge is read, and a run without it fails} -body {
    set out [file join $dir figure]
    write_log $out held sf_cold "inet_na = 20.5\ndelivered_na = 120.5\n"
    list [run_figure held inet_na $out] [catch {run_figure held vpp $out} message] $message
} -result [list 20.5 1 "crossings.tcl: the run in [file join $dir figure] printed no vpp"]

test crossings-run-figure-garbled {a figure of the run that is not a number fails} -body {
    set out [file join $dir figure_garbled]
    write_log $out load ss_hot "vpp = 1.7x\n"
    run_figure load vpp $out
} -returnCodes error -match glob -result "crossings.tcl: the figure '1.7x' of *figure_garbled is not a number"

# Jobs of the crossings

test crossings-jobs {every crossing runs four rows and every signed-off corner the four at the lower amplitudes} -body {
    set jobs [crossing_jobs]
    set first [lindex $jobs 0]
    set last [lindex $jobs end]
    list [llength $jobs] [dict get $first name] [dict get $first command] [dict get $last name] \
        [dict get $last command] [llength [lsort -unique [lmap job $jobs { dict get $job folder }]]]
} -result {52 {ss_cold_high load} {signoff sim signoff/crossings.toml crossing_load --corner ss_cold_high --samples 0 --out build/crossings/ss_cold_high/load -j 1 --at vstart=1.6 --at ro=0} {fs_cold held_open_180mv} {signoff sim signoff/crossings.toml crossing_held --corner fs_cold --samples 0 --out build/crossings/fs_cold/held_open_180mv -j 1 --at vdd=0.18 --at vstart=0.7 --at iload=0 --at drive=0} 52}

# Statistics of the mismatch samples

test mc400-statistics-hand {least, mean, sigma and the count below zero match a hand calculation} -body {
    # Mean of 10, 20, 30 and -4 is 14; squares about it sum to 16 + 36 + 256 + 324 = 632,
    # and sqrt(632 / 3) = 14.514
    set figures [margin_statistics {10 20 30 -4}]
    list [dict get $figures least] [dict get $figures mean] [format %.3f [dict get $figures sigma]] \
        [dict get $figures below] [dict get $figures count]
} -result {-4 14.0 14.514 1 4}

test mc400-least-either-order {the least sample is found in either order} -body {
    list [dict get [margin_statistics {5 3 8}] least] [dict get [margin_statistics {3 5 8}] least] \
        [dict get [margin_statistics {8 5 3}] least]
} -result {3 3 3}

test mc400-too-few {one sample is too few for a sigma} -body {
    margin_statistics {5}
} -returnCodes error -result "mc400.tcl: at least two samples are needed, not 1"

test mc400-samples-read {every sample's margin is read, and the nominal run is left out} -body {
    set out [file join $dir mc]
    write_log $out held tt_sample_1 "inet_na = 60.5\n"
    write_log $out held tt_sample_2 "inet_na = 58.25\n"
    write_log $out held tt "inet_na = 99\n"
    sample_margins $out
} -result {1 60.5 2 58.25}

test mc400-sample-failed {a sample whose held run failed fails the study} -body {
    set out [file join $dir mcfail]
    write_log $out held tt_sample_1 "inet_na = 60.5\n"
    write_log $out held tt_sample_2 "inet_na = 1\nheld: inner nodes still falling over the window: xs2.a\n"
    sample_margins $out
} -returnCodes error -match glob -result "mc400.tcl: sample 2 failed: *"

test mc400-sample-garbled {a sample with a garbled margin fails the study} -body {
    set out [file join $dir mcgarbled]
    write_log $out held tt_sample_1 "inet_na = 6O.5\n"
    sample_margins $out
} -returnCodes error -result "mc400.tcl: sample 1 printed no current margin"

test mc400-samples-count {a folder with the samples asked for is read, and one short of them fails} -body {
    set out [file join $dir mccount]
    write_log $out held sf_cold_sample_1 "inet_na = 60.5\n"
    write_log $out held sf_cold_sample_2 "inet_na = 58.25\n"
    list [sample_margins $out 2] [catch {sample_margins $out 3} message] $message
} -result [list {1 60.5 2 58.25} 1 "mc400.tcl: [file join $dir mccount] holds 2 of the 3 samples"]

# Jobs of the mismatch study

test mc400-jobs {each corner runs the held load row with its samples in its own folder} -body {
    set jobs [mc400_jobs {tt sf_cold} 400]
    list [lmap job $jobs { dict get $job name }] [dict get [lindex $jobs 1] command] [dict get [lindex $jobs 1] folder]
} -result {{tt sf_cold} {signoff sim signoff/xc_pump.toml held --corner sf_cold --samples 400 --out build/mc400/sf_cold -j 4 --at vdd=0.4 --at vstart=1.5 --at iload=1e-7 --at drive=0} build/mc400/sf_cold}

test mc400-job-reader {a job's reader asks for the count of samples of its run} -body {
    set out [file join $dir mcjob]
    write_log $out held tt_sample_1 "inet_na = 60.5\n"
    set job [lindex [mc400_jobs tt 2] 0]
    list [catch {{*}[dict get $job reader] $out} message] $message
} -result [list 1 "mc400.tcl: [file join $dir mcjob] holds 1 of the 2 samples"]

cleanupTests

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

cleanupTests

# Monitor crossing tests

source [file join [file dirname [info script]] common.tcl]
source study/monitor_crossings.tcl

set dir [scratch monitor_crossings]

# Write a made-up ramp run folder with the given log text
proc fake_run {name text} {
    set out [file join $::dir $name]
    file mkdir [file join $out spec ramp tt]
    set fh [open [file join $out spec ramp tt run.log] w]
    puts $fh $text
    close $fh
    return $out
}

test monitor-crossings-limits {figures just past each limit miss, and ones just inside are met} -body {
    set past [dict create v_release 1.6001 hysteresis 0.0499 iq_na 10.01]
    set inside [dict create v_release 1.5999 hysteresis 0.0501 iq_na 9.99]
    set low [dict create v_release 1.4999]
    list [ramp_verdict v_release $past] [ramp_verdict hysteresis $past] [ramp_verdict iq_na $past] \
        [ramp_verdict v_release $inside] [ramp_verdict hysteresis $inside] [ramp_verdict iq_na $inside] \
        [ramp_verdict v_release $low]
} -result {missed missed missed met met met missed}

test monitor-crossings-read {the figures of a run are read from its log} -body {
    set out [fake_run good "v_release = 1.558\nv_fall = 1.424\nhysteresis = 0.134\niq_na = 0.519"]
    ramp_figures $out
} -result {v_release 1.558 hysteresis 0.134 iq_na 0.519}

test monitor-crossings-not-measured {a figure that the run did not print is not measured, never met} -body {
    set out [fake_run partial "v_release = 1.558"]
    ramp_verdict hysteresis [ramp_figures $out]
} -result {not measured}

test monitor-crossings-garbled {a figure that is not a number fails} -body {
    set out [fake_run garbled "v_release = 1.5x8"]
    ramp_figures $out
} -returnCodes error -match glob -result "*v_release in * is not a number*"

test monitor-crossings-missing {a folder with no run fails} -body {
    ramp_figures [file join $dir absent]
} -returnCodes error -match glob -result "*expected one ramp run*found 0"

test monitor-crossings-jobs {the ramp runs at every crossing, one folder a corner} -body {
    set jobs [monitor_jobs]
    list [lmap job $jobs { dict get $job name }] [dict get [lindex $jobs 0] command] [dict get [lindex $jobs 0] folder]
} -result {{ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_room fs_hot} {signoff sim signoff/monitor_crossings.toml crossing_ramp --corner ss_cold_high --samples 0 --out build/monitor_crossings/ss_cold_high -j 1} build/monitor_crossings/ss_cold_high}

test monitor-candidate-jobs {the candidate runs on its schematic at all thirteen conditions, at the ramp asked for} -body {
    set jobs [monitor_jobs -corners $::candidate_corners -out build/monitor_candidate_100000 -schematic 1 \
        -ramp 100000]
    list [llength $jobs] [lrange [lmap job $jobs { dict get $job name }] 0 3] [dict get [lindex $jobs 0] command]
} -result {13 {tt ss_cold ff_hot sf_cold} {signoff sim signoff/monitor_crossings.toml crossing_ramp --corner tt --schematic --samples 0 --out build/monitor_candidate_100000/tt -j 1 --at ramp=100000}}

test monitor-jobs-unknown-option {an unknown job option fails} -body {
    monitor_jobs -threads 4
} -returnCodes error -result "monitor_crossings.tcl: unknown job option '-threads'"

cleanupTests

# Recorded levels study tests

source [file join [file dirname [info script]] common.tcl]
source study/warm.tcl

set dir [scratch warm]

# Write the warm runs of one condition's folder, one per corner, each with its levels
proc warm_folder {name corners {without ""}} {
    set out [file join $::dir $name]
    foreach corner $corners {
        set run [file join $out spec warm ${corner}_vdd_0.4]
        file mkdir $run
        if {$corner eq $without} { continue }
        set fh [open [file join $run warm.txt] w]
        puts $fh "level $corner 0 0.4000 1.6000 xs1.a 0.1"
        close $fh
    }
    return $out
}

# Jobs of the study

test warm-jobs-pump {the pump's conditions each run at their corners in one folder, the slowest first} -body {
    set jobs [warm_jobs xc_pump signoff/crossings.toml [pump_conditions xc_pump]]
    set first [lindex $jobs 0]
    list [llength $jobs] [dict get $first name] [dict get $first folder] [dict get $first command] \
        [dict get [lindex $jobs 3] command]
} -result {10 xc_pump_tt_0_0.05_0.1_0 build/warm/xc_pump_tt_0_0.05_0.1_0 {signoff sim signoff/crossings.toml warm --corner tt,ss_cold,ff_hot,sf_cold --samples 0 --out build/warm/xc_pump_tt_0_0.05_0.1_0 -j 4 --at vdd=0.05 --at vstart=0.1 --at drive=0 --at ro=0} {signoff sim signoff/crossings.toml warm --corner ss_cold_high,ff_hot_high,ss_hot,ff_cold,sf_room,sf_hot,fs_cold,fs_room,fs_hot --samples 0 --out build/warm/xc_pump_ss_cold_high_0_0.2_0.7_0 -j 9 --at vdd=0.2 --at vstart=0.7 --at drive=0 --at ro=0}}

test warm-jobs-peer {the Dickson peer's two conditions run on its own configuration} -body {
    set jobs [warm_jobs sd_pump [pump_config sd_pump] [pump_conditions sd_pump]]
    lmap job $jobs { dict get $job command }
} -result {{signoff sim signoff/sd_pump.toml warm --corner tt,ss_cold,ff_hot --samples 0 --out build/warm/sd_pump_tt_0_0.2_0.25_0 -j 3 --at vdd=0.2 --at vstart=0.25 --at drive=0 --at ro=0} {signoff sim signoff/sd_pump.toml warm --corner tt,ss_cold,ff_hot --samples 0 --out build/warm/sd_pump_tt_0_0.4_0.2_1 -j 3 --at vdd=0.4 --at vstart=0.2 --at drive=0 --at ro=1}}

test warm-unknown-pump {a pump without recorded levels fails} -body {
    pump_config xc_pump_n7
} -returnCodes error -result "warm.tcl: 'xc_pump_n7' is not a pump with recorded levels (xc_pump or sd_pump)"

# Levels of a finished condition

test warm-levels-read {the levels of every corner of a condition are read} -body {
    condition_levels {tt ss_cold} [warm_folder good {tt ss_cold}]
} -result {{level ss_cold 0 0.4000 1.6000 xs1.a 0.1} {level tt 0 0.4000 1.6000 xs1.a 0.1}}

test warm-levels-corner-short {a condition with one run fewer than its corners fails} -body {
    condition_levels {tt ss_cold ff_hot} [warm_folder short {tt ss_cold}]
} -returnCodes error -match glob -result "expected 3 warm runs in *short, one per corner, found 2"

test warm-levels-unrecorded {a run that recorded no levels fails} -body {
    condition_levels {tt ss_cold} [warm_folder unrecorded {tt ss_cold} ss_cold]
} -returnCodes error -match glob -result "the run in *unrecorded/spec/warm/ss_cold_vdd_0.4 recorded no levels"

test warm-levels-missing {a condition without a folder fails} -body {
    condition_levels {tt} [file join $dir absent]
} -returnCodes error -match glob -result "expected 1 warm runs in *absent, one per corner, found 0"

cleanupTests

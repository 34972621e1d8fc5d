# Peer tests: the ratios and readings of the Dickson comparison

source [file join [file dirname [info script]] common.tcl]
source study/peer.tcl

set dir [scratch peer]

# Write a text file into the scratch folder
proc scratch_text {name lines} {
    set path [file join $::dir $name]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Check the ratio against a hand calculation
#   The cross-coupled Ro is 30 MOhm and the Dickson one 12 MOhm, so the ratio is 2.5.

test peer-ratio-hand {the ratio is the cross-coupled figure over the Dickson one} -body {
    peer_ratio [dict create ro 30e6] [dict create ro 12e6] ro
} -result 2.5

test peer-ratio-none {a missing or negative figure gives no ratio} -body {
    list [peer_ratio [dict create ro 30e6] [dict create error "not falling"] ro] \
        [peer_ratio [dict create isc 1e-9] [dict create isc -2e-12] isc]
} -result {{} {}}

test peer-ratio-unsettled {a ratio of an unsettled figure is marked} -body {
    ratio_cell [dict create isc 2e-9] [dict create isc 1e-9 change_isc 0.02] isc
} -result {2 (unsettled)}

# Form the chord about 100 nA
#   The currents at 0.15 V and 0.2 V are 110 nA and 90 nA, so Ro = 0.05 V / 20 nA = 2.5 MOhm.

test peer-chord-hand {the chord is taken between the levels either side of 100 nA} -body {
    set chord [hundred_chord {{0.0 200e-9} {0.2 90e-9} {0.15 110e-9} {0.25 70e-9}}]
    list [format %.4g [dict get $chord ro]] [dict get $chord vlow] [dict get $chord vhigh]
} -result {2.5e+06 0.15 0.2}

test peer-chord-short {a pump that delivers less than 100 nA into 0 V has no chord} -body {
    dict get [hundred_chord {{0.0 14e-9}}] error
} -result "delivers only 14 nA into 0 V"

# Read the runs

test peer-xc-missing {a missing study run fails with a clear message} -body {
    xc_figures [file join $dir absent] 400mV tt
} -returnCodes error -match glob -result "peer: the study run *absent/tt_400mV_trapezoid_zero is missing (make study writes it)"

test peer-run-garbled {a garbled current line of a Dickson run fails with its line number} -body {
    set out [file join $dir garbled]
    file mkdir [file join $out spec sd_study tt]
    set fh [open [file join $out spec sd_study tt run.log] w]
    puts $fh "i_last = 2.7e-11\ni_prior = 2.8e-1l"
    close $fh
    read_run_currents [run_output $out sd_study]
} -returnCodes error -match glob -result "study: *run.log line 2 cannot be read: 'i_prior = 2.8e-1l'"

test peer-run-none {a Dickson run folder without a run output fails} -body {
    file mkdir [file join $dir empty spec sd_study]
    run_output [file join $dir empty] sd_study
} -returnCodes error -match glob -result "study: expected one run output in *empty, found 0"

test peer-bench-row {the cross-coupled Ro at 100 nA is read by corner from its table} -body {
    set path [scratch_text bench.rst {
        ".. list-table::" "   :header-rows: 1" ""
        "   * - Figure" "     - tt" "     - ss_cold"
        "   * - load.ro_mohm at 100 nA (MOhm)" "     - 0.522" "     - 4.03"
    }]
    list [format %.4g [xc_ro_hundred $path ss_cold]] [catch {xc_ro_hundred $path nokit} message] $message
} -result [list 4.03e+06 1 "peer: [file join $dir bench.rst] gives no Ro at 100 nA for nokit"]

test peer-kept-run {a finished run is kept only when its printout names the same settings} -body {
    file mkdir [file join $dir kept spec sd_study tt]
    scratch_text [file join kept spec sd_study tt run.log] {"i_last = 5.2e-09" "i_prior = 5.3e-09"}
    scratch_text kept.out {"sd_study tt cycles=2000.0 vdd=0.4 vhold=0.57 window=500.0: i_last=5.2e-09"}
    set out [file join $dir kept]
    list [dict get [peer_currents {kept tt 0.4 0.5700 2000} $out] last] \
        [catch {peer_currents {kept tt 0.4 0.6300 2000} $out}] [catch {peer_currents {kept nokit 0.4 0.5700 2000} $out}] \
        [catch {peer_currents {kept tt 0.4 0.5700 4000} $out} message] $message
} -result {5.2e-09 1 1 1 {peer: the printout of kept gives cycles=2000.0, not the job's setting}}

test peer-run-no-printout {a Dickson run that left no printout fails} -body {
    file mkdir [file join $dir silent spec sd_study tt]
    scratch_text [file join silent spec sd_study tt run.log] {"i_last = 5.2e-09" "i_prior = 5.3e-09"}
    peer_currents {silent tt 0.4 0.5700 2000} [file join $dir silent]
} -returnCodes error -match glob -result "peer: silent left no printout *silent.out"

# Jobs of the comparison

test peer-jobs {the Dickson runs are the three conditions at every corner, the longest first, each in its own folder} -body {
    set jobs [condition_jobs]
    set first [lindex $jobs 0]
    set cycles [lmap job $jobs { lindex [dict get $job command] end-2 }]
    list [llength $jobs] [dict get $first name] [dict get $first folder] [dict get $first command] \
        [expr {$cycles eq [lsort -decreasing -dictionary $cycles]}] [llength [lsort -unique [lmap job $jobs { dict get $job folder }]]]
} -result {27 ss_cold_200mV_zero build/peer/ss_cold_200mV_zero {nice -n 10 signoff sim signoff/peer.toml sd_study --corner ss_cold --samples 0 --out build/peer/ss_cold_200mV_zero -j 1 --at vdd=0.2 --at vhold=0.0000 --at cycles=8000 --at window=2000} 1 27}

test peer-hundred-jobs {the levels about 100 nA are held at 400 mV} -body {
    set jobs [hundred_jobs tt]
    list [llength $jobs] [dict get [lindex $jobs 0] name] [lrange [dict get [lindex $jobs end] command] end-7 end]
} -result {11 tt_hundred_0.05 {--at vdd=0.4 --at vhold=0.5500 --at cycles=2000 --at window=500}}

# Check the deck's count of the held current
#   A stand-in pump of capacitors feeds 2 pA into VPP and couples the clock into it through
#   1 pF. Over whole cycles the count must give back the 2 pA.
proc stand_in_deck {} {
    set lines [list "Peer count check" ".subckt sd_pump clk clkb vpp vss"]
    for {set k 1} {$k <= 6} {incr k} {
        set clock [expr {$k % 2 ? "clk" : "clkb"}]
        lappend lines "c$k n$k $clock 10p" "r$k n$k vss 1e15"
    }
    lappend lines "ccouple clk vpp 1p" "ifeed vss vpp 2p" ".ends sd_pump"
    lappend lines ".param vdd = 0.05 vhold = 0.048"
    foreach line [lrange [split [slurp bench/sd_study.sp] \n] 1 end] {
        lappend lines [string map [list {$ROOT} $::root] $line]

        # Override the deck's own defaults, since the last .param wins
        if {[regexp {^\.param period} $line]} { lappend lines ".param cycles = 40 window = 10" }
    }
    set deck [file join $::dir peer_count.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    return $deck
}

test peer-deck-count {the Dickson deck's count gives back a known current} -body {
    lassign [run_ngspice [stand_in_deck]] status output
    if {$status} { error $output }
    set currents [read_run_currents [scratch_text count.log [split $output \n]]]
    list [format %.4f [expr {1e12 * [dict get $currents last]}]] [format %.4f [expr {1e12 * [dict get $currents prior]}]]
} -result {2.0000 2.0000}

cleanupTests

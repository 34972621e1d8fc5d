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
    set fh [open [file join $out spec sd_study tt command.log] w]
    puts $fh "delivered_na = 0.027\ndelivered_prior_na = 0.028l"
    close $fh
    read_run_currents [run_output $out sd_study]
} -returnCodes error -match glob -result "study: *command.log line 2 cannot be read: 'delivered_prior_na = 0.028l'"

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
    scratch_text [file join kept spec sd_study tt command.log] {"delivered_na = 5.2" "delivered_prior_na = 5.3"}
    scratch_text kept.out {"sd_study tt cycles=2000.0 vdd=0.4 vstart=0.57 window=500.0: delivered_na=5.2, delivered_prior_na=5.3"}
    set out [file join $dir kept]
    list [format %.6g [dict get [peer_currents {kept tt 0.4 0.5700 2000} $out] last]] \
        [catch {peer_currents {kept tt 0.4 0.6300 2000} $out}] [catch {peer_currents {kept nokit 0.4 0.5700 2000} $out}] \
        [catch {peer_currents {kept tt 0.4 0.5700 4000} $out} message] $message
} -result {5.2e-09 1 1 1 {peer: the printout of kept gives cycles=2000.0, not the job's setting}}

test peer-run-no-printout {a Dickson run that left no printout fails} -body {
    file mkdir [file join $dir silent spec sd_study tt]
    scratch_text [file join silent spec sd_study tt command.log] {"delivered_na = 5.2" "delivered_prior_na = 5.3"}
    peer_currents {silent tt 0.4 0.5700 2000} [file join $dir silent]
} -returnCodes error -match glob -result "peer: silent left no printout *silent.out"

# Jobs of the comparison

test peer-jobs {the Dickson runs are the three conditions at every corner, the longest first, each in its own folder} -body {
    set jobs [condition_jobs]
    set first [lindex $jobs 0]
    set cycles [lmap job $jobs { lindex [dict get $job command] end-2 }]
    list [llength $jobs] [dict get $first name] [dict get $first folder] [dict get $first command] \
        [expr {$cycles eq [lsort -decreasing -dictionary $cycles]}] [llength [lsort -unique [lmap job $jobs { dict get $job folder }]]]
} -result {27 ss_cold_200mV_zero build/peer/ss_cold_200mV_zero {nice -n 10 signoff sim signoff/peer.toml sd_study --corner ss_cold --samples 0 --out build/peer/ss_cold_200mV_zero -j 1 --at vdd=0.2 --at vstart=0.0000 --at cycles=8000 --at window=2000} 1 27}

test peer-hundred-jobs {the levels about 100 nA are held at 400 mV} -body {
    set jobs [hundred_jobs tt]
    list [llength $jobs] [dict get [lindex $jobs 0] name] [lrange [dict get [lindex $jobs end] command] end-7 end]
} -result {11 tt_hundred_0.05 {--at vdd=0.4 --at vstart=0.5500 --at cycles=2000 --at window=500}}

# Check the count of a Dickson run
#   A stand-in pump of capacitors feeds 2 pA into VPP and couples the clock into it through
#   1 pF. The held bench's ladder mode, which every peer run takes, must give back the 2 pA over
#   whole cycles, as the peer study reads it.
test peer-ladder-count {a Dickson run gives back a known current} -body {
    set lines [list "* Peer count check" ".subckt sd_pump clk clkb vpp vss"]
    for {set k 1} {$k <= 6} {incr k} {
        set clock [expr {$k % 2 ? "clk" : "clkb"}]
        lappend lines "c$k n$k $clock 10p" "r$k n$k vss 1e15"
    }
    lappend lines "ccouple clk vpp 1p" "ifeed vss vpp 2p" ".ends sd_pump"
    set output [held_ladder_run [file join $::dir count] $lines \
        [dict create vdd 0.05 vstart 0.048 cycles 40 window 10]]
    set currents [read_run_currents [scratch_text count.log [split $output \n]]]
    list [format %.4f [expr {1e12 * [dict get $currents last]}]] [format %.4f [expr {1e12 * [dict get $currents prior]}]]
} -result {2.0000 2.0000}

cleanupTests

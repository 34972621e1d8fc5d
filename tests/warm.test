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
} -result {10 xc_pump_tt_0_0.05_0.1_0 build/warm/xc_pump_tt_0_0.05_0.1_0 {signoff sim signoff/crossings.toml warm --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0 --out build/warm/xc_pump_tt_0_0.05_0.1_0 -j 5 --at vdd=0.05 --at vstart=0.1 --at drive=0 --at ro=0 --at open=0} {signoff sim signoff/crossings.toml warm --corner ss_cold_high,ff_hot_high,ss_hot,ff_cold,sf_room,sf_hot,fs_room,fs_hot --samples 0 --out build/warm/xc_pump_ss_cold_high_0_0.2_0.7_0 -j 8 --at vdd=0.2 --at vstart=0.7 --at drive=0 --at ro=0 --at open=0}}

test warm-jobs-peer {the Dickson peer's three conditions run on its own configuration} -body {
    set jobs [warm_jobs sd_pump [pump_config sd_pump] [pump_conditions sd_pump]]
    lmap job $jobs { dict get $job command }
} -result {{signoff sim signoff/sd_pump.toml warm --corner tt,ss_cold,ff_hot --samples 0 --out build/warm/sd_pump_tt_0_0.2_0.25_0 -j 3 --at vdd=0.2 --at vstart=0.25 --at drive=0 --at ro=0 --at open=0} {signoff sim signoff/sd_pump.toml warm --corner tt,ss_cold,ff_hot --samples 0 --out build/warm/sd_pump_tt_0_0.2_0.25_open -j 3 --at vdd=0.2 --at vstart=0.25 --at drive=0 --at ro=0 --at open=1} {signoff sim signoff/sd_pump.toml warm --corner tt,ss_cold,ff_hot --samples 0 --out build/warm/sd_pump_tt_0_0.4_0.2_1 -j 3 --at vdd=0.4 --at vstart=0.2 --at drive=0 --at ro=1 --at open=0}}

test warm-jobs-13m56 {the 13.56 MHz pump's conditions run at 13.56 MHz on its own configuration} -body {
    set jobs [warm_jobs xc_pump_13m56 [pump_config xc_pump_13m56] [pump_conditions xc_pump_13m56]]
    list [llength $jobs] [dict get [lindex $jobs 5] command]
} -result {6 {signoff sim signoff/xc_pump_13m56.toml warm --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0 --out build/warm/xc_pump_13m56_tt_0_0.4_1.6_1 -j 5 --at vdd=0.4 --at vstart=1.6 --at drive=0 --at ro=1 --at open=0 --at freq=13.56e6}}

test warm-unknown-pump {a pump without recorded levels fails} -body {
    pump_config xc_pump_n7
} -returnCodes error -result "warm.tcl: 'xc_pump_n7' is not a pump with recorded levels (xc_pump, sd_pump or xc_pump_13m56)"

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

# Settle method, on a linear stand-in for the held runs
#   The stand-in pump is the Dickson peer's six nodes settling to p per cycle by two modes: all
#   nodes together at lambda1, and odd nodes against even ones at lambda2, the peer's failing
#   case at 200 mV and ss_cold. It delivers 13.5 pA, so the tolerance over a window of 100 cycles
#   is 0.5 * 0.1 * 13.5 pA * 1 us * 100 / 66 pF = 1.023 uV.

set ::standin {p {n1 0.05 n2 0.09 n3 0.12 n4 0.16 n5 0.2 n6 0.23} lambda1 0.9 lambda2 0.99995 runs 0}

# Levels of the stand-in after k cycles from x
proc standin_after {x k} {
    set p [dict get $::standin p]
    set mean 0.0
    set alternate 0.0
    set sign 1
    foreach node $::inner_nodes {
        set offset [expr {[dict get $x $node] - [dict get $p $node]}]
        set mean [expr {$mean + $offset / 6.0}]
        set alternate [expr {$alternate + $sign * $offset / 6.0}]
        set sign [expr {-$sign}]
    }
    set fast [expr {[dict get $::standin lambda1] ** $k}]
    set slow [expr {[dict get $::standin lambda2] ** $k}]
    set levels [dict create]
    set sign 1
    foreach node $::inner_nodes {
        dict set levels $node [expr {[dict get $p $node] + $fast * $mean + $sign * $slow * $alternate}]
        set sign [expr {-$sign}]
    }
    return $levels
}

# Stand in for held_once: print what the held deck prints, and read it back as held_once does
proc standin_once {dir name start vdd vhold drive counts header netlist flat} {
    dict incr ::standin runs
    if {[dict get $start kind] eq "levels"} {
        set x [dict create]
        dict for {node level} [dict get $start levels] {
            dict set x $node [expr {$level - [dict get $start margin]}]
        }
    } else {
        set x {n1 0.0 n2 0.0 n3 0.0 n4 0.0 n5 0.0 n6 0.0}
    }
    set cycles [dict get $counts cycles]
    set from [standin_after $x [expr {$cycles - [dict get $counts window]}]]
    set to [standin_after $x $cycles]
    set text "delivered = 1.35e-11\ndelivered_prior = 1.35e-11\n"
    foreach node $::inner_nodes {
        append text "node xdut.$node\nlevel_from = [dict get $from $node]\nlevel_to = [dict get $to $node]\n"
    }
    parse_held [string map [dict get $::standin garble] $text]
}

# Settle the stand-in from 0 V at 200 mV, VPP held at 0.25 V
proc settle_standin {args} {
    dict set ::standin garble {}
    dict set ::standin runs 0
    dict for {key value} $args { dict set ::standin $key $value }
    set rounds $::settle_rounds
    if {[dict exists $args rounds]} { set ::settle_rounds [dict get $args rounds] }
    use_pump sd_pump
    rename held_once real_held_once
    rename standin_once held_once
    set status [catch {warm_condition $::dir standin [ladder_start] 0.2 0.25 0 h n 1} result]
    rename held_once standin_once
    rename real_held_once held_once
    use_pump xc_pump
    set ::settle_rounds $rounds
    if {$status} { error $result }
    return $result
}

# Greatest distance of settled levels from the stand-in's periodic state
proc standin_error {result} {
    use_pump sd_pump
    set most [greatest_move [dict get $result levels] [dict get $::standin p]]
    use_pump xc_pump
    return $most
}

test warm-settle-two-modes {the stand-in with two modes of opposite sign settles to its periodic state} -body {
    set result [settle_standin]
    list [dict get $result converged] [expr {[standin_error $result] < 1e-6}]
} -result {1 1}

test warm-settle-two-modes-unsolved {levels whose odd and even nodes still move apart are not called settled} -body {
    # One round and no Newton step: 2,000 cycles leave the slow mode at 90% of its start
    set result [settle_standin rounds 1]
    list [dict get $result converged] [expr {[dict get $result left] > 1e-5}]
} -result {0 1}

test warm-settle-slow-mode-only {the slow mode alone, each node moving a little over the tolerance, is not called settled} -body {
    # Odd nodes 1.2 mV above p and even ones 1.2 mV below: over 100 cycles each moves by
    #   1.2 mV * (1 - 0.99995^100) = 5.99 uV against 1.023 uV, and with lambda2 = 0.9999983 by
    #   1.2 mV * 1.7e-4 = 0.204 uV
    use_pump sd_pump
    set p [dict get $::standin p]
    set x [dict create]
    set sign 1
    foreach node $::inner_nodes {
        dict set x $node [expr {[dict get $p $node] + $sign * 1.2e-3}]
        set sign [expr {-$sign}]
    }
    dict set ::standin lambda2 0.99995
    set moving [moving_nodes $x [standin_after $x 100] [settle_tolerance 13.5e-12 100]]
    dict set ::standin lambda2 0.9999983
    set still [moving_nodes $x [standin_after $x 100] [settle_tolerance 13.5e-12 100]]
    dict set ::standin lambda2 0.99995
    use_pump xc_pump
    list $moving $still
} -result {{n1 n2 n3 n4 n5 n6} {}}

test warm-settle-tolerance-hand {the tolerance is half the held run's fall limit at the delivered current} -body {
    use_pump sd_pump
    set tolerance [settle_tolerance 13.5e-12 100]
    use_pump xc_pump
    format %.4g [expr {1e6 * $tolerance}]
} -result 1.023

test warm-settle-tolerance-load {above the load the tolerance is taken at the load, either order} -body {
    # 0.5 * 0.1 * 100 nA * 1 us * 50 / 66 pF = 3.788 mV, and 3.030 mV at 80 nA
    list [format %.4g [expr {1e3 * [settle_tolerance 130e-9 50]}]] \
        [format %.4g [expr {1e3 * [settle_tolerance 80e-9 50]}]]
} -result {3.788 3.03}

test warm-settle-just-past {a node moving just past the tolerance up or down is moving, just within it is not} -body {
    use_pump sd_pump
    set x {n1 0.1 n2 0.2 n3 0.3 n4 0.4 n5 0.5 n6 0.6}
    set up [dict replace $x n2 [expr {0.2 + 1.01e-6}]]
    set down [dict replace $x n5 [expr {0.5 - 1.01e-6}]]
    set within [dict replace $x n2 [expr {0.2 + 0.99e-6}] n5 [expr {0.5 - 0.99e-6}]]
    set moving [list [moving_nodes $x $up 1e-6] [moving_nodes $x $down 1e-6] [moving_nodes $x $within 1e-6]]
    use_pump xc_pump
    return $moving
} -result {n2 n5 {}}

test warm-settle-garbled {a run whose delivered current is garbled fails the settle} -body {
    settle_standin garble {{delivered = 1.35e-11} {delivered = 1.3x5e-11}}
} -returnCodes error -result "held: the delivered current is not a number: '1.3x5e-11'"

test warm-settle-missing {a run that printed no levels of a node fails the settle} -body {
    settle_standin garble {{node xdut.n4} {}}
} -returnCodes error -match glob -result "held: *"

test warm-solve-hand {the linear solve needs a row swap and gives the hand solution} -body {
    # 0 x + 2 y = 4, 3 x + y = 5: y = 2, x = 1
    lmap value [solve_linear {{0 2} {3 1}} {4 5}] { format %.6f $value }
} -result {1.000000 2.000000}

test warm-solve-singular {a singular system fails} -body {
    solve_linear {{1 2} {2 4}} {1 2}
} -returnCodes error -result "held: the settle's system is singular"

cleanupTests

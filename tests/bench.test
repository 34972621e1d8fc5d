# Bench tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch bench]

# Read every .ic value of a deck as node and expression, continuation lines joined
proc deck_ics {path} {
    set text [string map {"\n+" " "} [slurp $path]]
    set ics {}
    foreach line [split $text \n] {
        if {![string match ".ic *" $line]} { continue }
        foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
            lappend ics $node $value
        }
    }
    return $ics
}

# Read the .ic values of a deck that start a node of the pump, leaving out the bench's own
proc pump_ics {path} {
    set ics {}
    foreach {node value} [deck_ics $path] {
        if {$node eq "vpp" || [string match xdut.* $node]} { lappend ics $node $value }
    }
    return $ics
}

# Evaluate a start level for a stage's share of VPP: {k*vstart/6-vdd} and the like
proc start_level {expression vstart vdd} {
    set expression [string trim $expression "{}"]
    set expression [string map [list vstart $vstart vhold $vstart vdd $vdd] $expression]
    return [expr $expression]
}

# Share of the start level that a node may hold: k vstart/6 for stage k's output and branches
proc node_share {node vstart} {
    if {$node eq "vpp"} { return $vstart }
    if {[regexp {^xdut\.n(\d)$} $node -> k]} { return [expr {$k * $vstart / 6.0}] }
    if {[regexp {^xdut\.xs(\d)\.[ab]$} $node -> k]} { return [expr {$k * $vstart / 6.0}] }
    error "no share is defined for node $node"
}

# Read the parameters that a deck gives the included clocks and ladder
proc deck_start {path} {
    set text [slurp $path]
    if {![regexp -line {^\.include \$ROOT/bench/clocks\.spice$} $text]} {
        error "$path does not include bench/clocks.spice"
    }
    if {![regexp -line {^\.param amplitude = (\S+)(?: drive = (\d))?(?: top = (\S+))?} $text -> amplitude drive top]} {
        error "$path gives the included clocks no amplitude"
    }
    set ladder [regexp -line {^\.include \$ROOT/bench/ladder_xc_pump\.spice$} $text]
    if {$ladder && $top eq ""} { error "$path gives the included ladder no top" }
    dict create amplitude $amplitude drive $drive ladder $ladder top $top
}

# Evaluate the start of a deck: the included ladder with the deck's parameters, and its own .ic
proc start_levels {path vstart vdd} {
    set levels {}
    if {[regexp -line {^\.include \$ROOT/bench/ladder_xc_pump\.spice$} [slurp $path]]} {
        set start [deck_start $path]
        set top [start_level [dict get $start top] $vstart $vdd]
        set amplitude [start_level [dict get $start amplitude] $vstart $vdd]
        foreach {node value} [deck_ics bench/ladder_xc_pump.spice] {
            set value [string map [list ladder [expr {$top / 6.0}] amplitude $amplitude] [string trim $value "{}"]]
            lappend levels $node [expr $value]
        }
    }
    foreach {node value} [deck_ics $path] {
        lappend levels $node [start_level $value $vstart $vdd]
    }
    return $levels
}

# Check a deck's starting levels: return the nodes that start above their share
proc nodes_above_share {path vstart vdd} {
    set high {}
    foreach {node level} [start_levels $path $vstart $vdd] {
        if {$level > [node_share $node $vstart] + 1e-9} { lappend high $node }
    }
    return $high
}

# Start of the benches that run from the recorded levels
#   bench/held.tcl writes their start.spice, each level less a margin (tests/held.test). The
#   deck must take no ladder from the include and must read start.spice after it, because the
#   later .ic of a node wins.
foreach bench {load open sine} {
    test bench-start-$bench "the $bench bench starts from the recorded levels alone" -body {
        set text [slurp bench/$bench.sp]
        set include [string first {.include $ROOT/bench/clocks.spice} $text]
        set start [string first ".include start.spice" $text]
        list [dict get [deck_start bench/$bench.sp] ladder] [expr {$include >= 0 && $start > $include}] \
            [llength [pump_ics bench/$bench.sp]]
    } -result {0 1 0}
}

# The held bench holds either pump, so it includes the clocks alone and takes no ladder at all
test bench-start-held {the held bench starts from the recorded levels alone} -body {
    set text [slurp bench/held.sp]
    set include [string first {.include $ROOT/bench/clocks.spice} $text]
    set start [string first ".include start.spice" $text]
    list [string first {bench/ladder_} $text] [expr {$include >= 0 && $start > $include}] \
        [llength [pump_ics bench/held.sp]]
} -result {-1 1 0}

# Start levels as ngspice takes them
#   A stand-in pump of branch capacitors alone runs for 1 ns from the included ladder. Every
#   branch must sit at its ladder level, which fails if the clock nodes start at 0 V under uic.
test bench-start-simulated {the included ladder is the level every branch starts from} -body {
    set lines [list "Ladder start check" ".param vdd = 0.4 vstart = 1.6"]
    lappend lines ".subckt stand_in clk clkb vpp vss"
    for {set k 1} {$k <= 6} {incr k} {
        set out [expr {$k == 6 ? "vpp" : "n$k"}]
        lassign [expr {$k % 2 ? {clk clkb} : {clkb clk}}] clock_a clock_b
        lappend lines "ca$k xs$k.a $clock_a 5p" "cb$k xs$k.b $clock_b 5p" "rout$k $out vss 1e15"
    }
    lappend lines ".ends stand_in" "xdut clk clkb vpp 0 stand_in" "rload vpp 0 1e15"
    lappend lines ".param amplitude = {vdd} drive = 0 top = {vstart}"
    lappend lines ".include [file join $::root bench clocks.spice]" ".include [file join $::root bench ladder_xc_pump.spice]"
    lappend lines ".tran 0.01n 1n uic" ".control" "set numdgt = 8" "run"
    for {set k 1} {$k <= 6} {incr k} {
        foreach branch {a b} {
            lappend lines "let level = v(xdut.xs$k.$branch)\[0\]" "echo \"xs$k.$branch \$&level\""
        }
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir ladder_sim.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    lassign [run_ngspice $deck] status output
    if {$status} { error $output }
    set off {}
    for {set k 1} {$k <= 6} {incr k} {
        set level [expr {$k * 1.6 / 6}]
        set expected [dict create a [expr {$k % 2 ? $level - 0.4 : $level}] b [expr {$k % 2 ? $level : $level - 0.4}]]
        foreach branch {a b} {
            if {![regexp -line "^xs$k.$branch (\\S+)\$" $output -> value]} { error "no level of xs$k.$branch: $output" }
            if {abs($value - [dict get $expected $branch]) > 1e-3} { lappend off "xs$k.$branch $value" }
        }
    }
    set off
} -result {}

test bench-start-startup {the start-up bench starts every node at 0 V} -body {
    list [dict get [deck_start bench/startup.sp] ladder] [llength [pump_ics bench/startup.sp]]
} -result {0 0}

# Read every .nodeset value of a deck as node and expression, continuation lines joined
proc deck_nodesets {path} {
    set text [string map {"\n+" " "} [slurp $path]]
    set guesses {}
    foreach line [split $text \n] {
        if {![string match ".nodeset *" $line]} { continue }
        foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
            lappend guesses $node $value
        }
    }
    return $guesses
}

# Check the guess that steers the stopped bench: every stage output and both branches
test bench-start-stopped {the stopped bench steers no node above its share of vhold} -body {
    set high {}
    foreach {node value} [deck_nodesets bench/stopped.sp] {
        if {[start_level $value 1.6 0.4] > [node_share $node 1.6] + 1e-9} { lappend high $node }
    }
    list [expr {[llength [deck_nodesets bench/stopped.sp]] / 2}] $high
} -result {17 {}}

test bench-start-sweep {the sweep bench starts every node at or below 0 V} -body {
    set high {}
    foreach {node level} [start_levels bench/sweep.sp 0 0.4] {
        if {$level > 1e-9} { lappend high $node }
    }
    list [expr {[llength [start_levels bench/sweep.sp 0 0.4]] / 2}] $high
} -result {18 {}}

test bench-start-no-include {a deck that does not include the clocks and start fails} -body {
    set path [file join $dir bare.sp]
    set fh [open $path w]
    puts $fh "bare deck\n.param amplitude = {vdd} drive = 0 top = {vstart}"
    close $fh
    deck_start $path
} -returnCodes error -match glob -result "*bare.sp does not include bench/clocks.spice"

test bench-start-catches-high {the start check finds a branch started above its share} -body {
    set path [file join $dir high.sp]
    set fh [open $path w]
    puts $fh "high start\n.ic v(xdut.n1)={vstart/6} v(xdut.xs6.a)={vstart+vdd}"
    close $fh
    nodes_above_share $path 1.6 0.4
} -result {xdut.xs6.a}

test bench-start-catches-top {the start check finds an included ladder started above vstart} -body {
    set path [file join $dir top.sp]
    set fh [open $path w]
    puts $fh "high ladder\n.param amplitude = {vdd} drive = 0 top = {vstart+0.1}"
    puts $fh {.include $ROOT/bench/clocks.spice}
    puts $fh {.include $ROOT/bench/ladder_xc_pump.spice}
    close $fh
    llength [nodes_above_share $path 1.6 0.4]
} -result 12

test bench-start-catches-ladder {the start check finds a stage output above its share} -body {
    set path [file join $dir ladder.sp]
    set fh [open $path w]
    puts $fh "ladder start\n.ic v(xdut.n2)={3*vstart/6} v(vpp)={vstart}"
    close $fh
    nodes_above_share $path 1.6 0.4
} -result {xdut.n2}

test bench-start-unknown-node {a start on a node with no defined share fails} -body {
    set path [file join $dir unknown.sp]
    set fh [open $path w]
    puts $fh "unknown start\n.ic v(xdut.x9.q)=0.3"
    close $fh
    nodes_above_share $path 1.6 0.4
} -returnCodes error -result "no share is defined for node xdut.x9.q"

test bench-lengths-in-cycles {no bench gives a length in seconds} -body {
    set found {}
    foreach deck {load open sine stopped startup sweep} {
        foreach line [split [slurp bench/$deck.sp] \n] {
            if {[string index $line 0] eq "*"} { continue }
            if {[regexp {\.tran\s+[0-9]|from=[0-9]|to=[0-9]|at=[0-9]|\m[0-9.]+[um]\M} $line] && \
                    ![regexp {period = 1u|edge = 20n|10p|[0-9]+n\M} $line]} {
                lappend found "$deck: $line"
            }
        }
    }
    set found
} -result {}

# Run budget of study/timing.tcl

source study/timing.tcl

test bench-budget-limits {a run just past its budget is over, just under is within} -body {
    list [within_budget open 20.1] [within_budget open 19.9] [within_budget startup 90.1] \
        [within_budget startup 89.9] [within_budget held 60.1] [within_budget held 59.9] [within_budget open 20.0] \
        [within_budget system 90.1] [within_budget system 89.9] [within_budget sweep 60.1] [within_budget sweep 59.9]
} -result {0 1 0 1 0 1 1 0 1 0 1}

test bench-budget-missing {timing refuses a missing run folder} -body {
    run_groups [file join $dir absent] {tt}
} -returnCodes error -match glob -result "timing.tcl: no sign-off runs in *absent*"

test bench-budget-command-decks {timing runs every deck that a command wrote, and only signoff's where it wrote one} -body {
    set run [file join $dir decks]
    file mkdir $run
    foreach name {load.sp ro_low.sp ro_high.sp load.start.spice} { close [open [file join $run $name] w] }
    set first [run_decks $run]
    close [open [file join $run run.sp] w]
    list $first [run_decks $run]
} -result {{load.sp ro_high.sp ro_low.sp} run.sp}

test bench-budget-empty {timing refuses a folder with no run decks} -body {
    file mkdir [file join $dir empty x tt]
    run_groups [file join $dir empty] {tt}
} -returnCodes error -match glob -result "timing.tcl: no run decks under *"

test bench-budget-condition {timing splits a run folder into the longest corner, its condition and its sample} -body {
    set result {}
    foreach corners {{ss ss_cold tt} {tt ss_cold ss}} {
        lappend result [folder_condition ss_cold_vstart_1.6 $corners] [folder_condition tt $corners] \
            [folder_condition ss_iload_0_sample_12 $corners]
    }
    set result
} -result {{ss_cold vstart_1.6 0} {tt - 0} {ss iload_0 12} {ss_cold vstart_1.6 0} {tt - 0} {ss iload_0 12}}

test bench-budget-condition-unknown {timing refuses a run folder that starts with no corner} -body {
    folder_condition nokit_vstart_1.6 {tt ss_cold}
} -returnCodes error -match glob -result "*run folder 'nokit_vstart_1.6' starts with no corner*"

test bench-budget-groups {timing counts every sample as a run and times the first five samples for them} -body {
    set spec [file join $dir groups spec]
    foreach run {held/fs_cold_vstart_1.5_sample_2 held/fs_cold_vstart_1.5_sample_1 held/fs_cold_vstart_1.5_sample_10
                 held/fs_cold_vstart_1.5_sample_6 held/fs_cold_vstart_1.5_sample_5
                 held/tt_vstart_1.6 held/ss_cold_vstart_1.6 startup/tt} {
        file mkdir [file join $spec $run]
        close [open [file join $spec $run held.sp] w]
    }
    set result {}
    dict for {key group} [run_groups $spec {tt ss_cold fs_cold}] {
        lappend result $key [dict get $group runs]
        dict for {corner folder} [dict get $group folders] { lappend result $corner [file tail $folder] }
    }
    set result
} -result {{held vstart_1.5 1} 5 {fs_cold sample 1} fs_cold_vstart_1.5_sample_1 {fs_cold sample 2} fs_cold_vstart_1.5_sample_2 {fs_cold sample 5} fs_cold_vstart_1.5_sample_5 {held vstart_1.6 0} 2 ss_cold ss_cold_vstart_1.6 tt tt_vstart_1.6 {startup - 0} 1 tt tt}

test bench-budget-processor-time {timing reads user and system time, and refuses a garbled or missing file} -body {
    set good [file join $dir cpu_good]
    set fh [open $good w]
    puts $fh "Command exited with non-zero status 1\n1.25 0.50"
    close $fh
    set garbled [file join $dir cpu_garbled]
    set fh [open $garbled w]
    puts $fh "1.25"
    close $fh
    list [read_processor_time $good] [catch {read_processor_time $garbled} message] \
        [string match "*does not end in a line 'USER SYSTEM'*" $message] \
        [catch {read_processor_time [file join $dir cpu_absent]}]
} -result {1.75 1 1 1}

test bench-budget-report {timing reads each check's seconds, and refuses a report without them} -body {
    set good [file join $dir report_good.json]
    set fh [open $good w]
    puts $fh {{"checks": {"drc": {"seconds": 44.5}, "spec": {"seconds": 914.8}, "faults": {"seconds": 291.7}}}}
    close $fh
    set result [list [check_seconds $good]]
    foreach {name text pattern} {
        no_faults {{"checks": {"spec": {"seconds": 1}}}} "*has no faults check"
        no_seconds {{"checks": {"spec": {"status": "pass"}, "faults": {"seconds": 1}}}} "*check spec of * gives no seconds"
        garbled {{"checks": }} "*is not JSON*"
    } {
        set path [file join $dir report_$name.json]
        set fh [open $path w]
        puts $fh $text
        close $fh
        lappend result [catch {check_seconds $path} message] [string match $pattern $message]
    }
    lappend result [catch {check_seconds [file join $dir report_absent.json]}]
} -result {{drc 44.5 spec 914.8 faults 291.7} 1 1 1 1 1 1 1}

test bench-budget-start-up {timing takes the run's ngspice start-up folder, and refuses a run without one} -body {
    set run [file join $dir startup_run]
    file mkdir [file join $run spice]
    set absent [catch {start_up_folder $run} message]
    close [open [file join $run spice .spiceinit] w]
    list $absent [string match "*has no ngspice start-up file*" $message] \
        [expr {[start_up_folder $run] eq [file normalize [file join $run spice]]}]
} -result {1 1 1}

test bench-budget-span {timing takes the least and greatest run time in either order} -body {
    list [span {3.5 12.0 7.25}] [span {12.0 3.5 7.25}]
} -result {{3.5 12.0} {3.5 12.0}}

test bench-budget-share {a configuration just past its share is over, just under is within, an unknown one fails} -body {
    list [within_share xc_pump 800.1] [within_share xc_pump 799.9] [within_share sd_pump 400.1] \
        [within_share sd_pump 399.9] [within_share vpp_monitor 400.0] [catch {within_share nokit_pump 1} message] $message
} -result {0 1 0 1 1 1 {timing.tcl: the run budget gives no share to the configuration 'nokit_pump'}}

# Run one bench at one corner on the extracted layout and return the figures of its run log
proc bench_figures {bench corner} {
    if {[catch {exec signoff sim signoff/xc_pump.toml $bench --corner $corner --samples 0 2>@1} output]} {
        error "signoff sim $bench at $corner failed: $output"
    }
    set logs [glob -nocomplain build/signoff/xc_pump.sim.$bench/spec/$bench/${corner}*/run.log \
        build/signoff/xc_pump.sim.$bench/spec/$bench/${corner}*/command.log]
    if {[llength $logs] != 1} { error "expected one run log of $bench at $corner, found [llength $logs]" }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp [lindex $logs 0]]] {
        dict set figures $name $value
    }
    return $figures
}

# Second simulation for the output resistance at 100 nA
#   The load row reads Ro at tt from two held points 50 mV either side of the 100 nA point, near
#   2.2 V. The sweep forces VPP at 2.0 V and 2.2 V and reads the chord of the current between
#   them, which must agree within a factor of 1.3.
test bench-ro-second-sim {the load row's Ro agrees with the sweep's chord at tt} -body {
    set load [dict get [bench_figures load tt] ro_mohm]
    set sweep [dict get [bench_figures sweep tt] ro_top_mohm]
    set ratio [expr {$load / $sweep}]
    list [expr {$ratio > 1 / 1.3 && $ratio < 1.3}] [format "load %.3f MOhm, sweep %.3f MOhm" $load $sweep]
} -match glob -result {1 *}

# Hand calculation of the stopped leakage
#   With the clocks stopped every stage latches with one PMOS off at a gate drive of 0 V across
#   about one stage step, VPP/6. The six stages are in series, so VPP carries one such current.
#   It is read from the sweep of the extracted switch's own M3 at tt, at Vsg = 0 and Vsd of
#   0.25 V and 0.30 V, interpolated to 1.6/6 V, and must agree within 40%.
test bench-leak-hand {the stopped leakage matches one off PMOS at tt} -body {
    set points {}
    foreach line [split [slurp build/model/tt/switch_dc.dat] \n] {
        if {[lindex $line 0] eq "pmos" && abs([lindex $line 1]) < 1e-6} {
            dict set points [format %.2f [lindex $line 2]] [lindex $line 3]
        }
    }
    set i1 [dict get $points 0.25]
    set i2 [dict get $points 0.30]
    set hand [expr {1e9 * ($i1 + ($i2 - $i1) * (1.6 / 6 - 0.25) / 0.05)}]
    set bench [dict get [bench_figures stopped tt] ileak_na]
    set ratio [expr {$bench / $hand}]
    list [expr {$ratio > 0.6 && $ratio < 1.4}] [format "bench %.2f nA, hand %.2f nA" $bench $hand]
} -match glob -result {1 *}

# Latching of the stopped bench
#   The leakage is only the latched figure once a and b of each stage have parted. The bench
#   steers its DC solution to the latched state, and prints its leakage only when every stage has
#   latched. A stage left on the metastable point a = b shows a least latch of a few millivolts.
foreach corner {tt ss_cold ff_hot} {
    test bench-stopped-latched-[string map {_ -} $corner] \
            "the stopped bench has latched in every stage at $corner" -body {
        set figures [bench_figures stopped $corner]
        set latch [dict get $figures latch_mv]
        set least [dict get $figures least_latch_mv]
        list [expr {abs($latch) > 50 && $least > 50}] [dict exists $figures ileak_na] \
            [format "latch %.1f mV, least %.1f mV" $latch $least]
    } -match glob -result {1 1 *}
}

# Check the sweep's average of the forced current against a known current
#   A stand-in pump feeds 2 nA into VPP and couples the clock into it through 1 pF. The sweep
#   averages i(vforce) with meas, which the held bench found to read off after clock edges, so
#   this case is expected to miss until the sweep counts charge as the held bench does.
test bench-sweep-count {the sweep's short-circuit current gives back a known current within 1%} -body {
    set lines [list "Sweep count check" ".param vdd = 0.4" ".subckt xc_pump clk clkb vpp vss"]
    for {set k 1} {$k <= 6} {incr k} {
        set out [expr {$k == 6 ? "vpp" : "n$k"}]
        lassign [expr {$k % 2 ? {clk clkb} : {clkb clk}}] clock_a clock_b
        lappend lines "ca$k xs$k.a $clock_a 5p" "cb$k xs$k.b $clock_b 5p" "rout$k $out vss 1e15"
    }
    lappend lines "ccouple clk vpp 1p" "ifeed vss vpp 2n" ".ends xc_pump"
    foreach line [lrange [split [slurp bench/sweep.sp] \n] 1 end] {
        lappend lines [string map [list {$ROOT} $::root] $line]
    }
    set deck [file join $dir sweep_count.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    lassign [run_ngspice $deck] status output
    if {$status} { error $output }
    set isc [figure $output isc_na]
    list [expr {abs($isc - 2.0) < 0.02}] [format "isc_na %.4g against 2" $isc]
} -match glob -result {1 *}

# The clock include at another frequency
#   At 13.56 MHz the period is 73.746 ns and each edge 2% of it, 1.4749 ns. CLK swings from
#   -0.2 V to 0.2 V at an amplitude of 0.4 V, so its rising edge passes from -0.08 V to 0.08 V,
#   40% of the swing, in 0.4 of an edge, 0.590 ns.
test bench-clocks-frequency {the clock include runs at the frequency set after it, with edges of 2% of the period} -body {
    set path [file join $dir clocks_freq.sp]
    set fh [open $path w]
    puts $fh [join [list "Clock frequency check" ".param amplitude = 0.4 drive = 0" \
        ".include $::root/bench/clocks.spice" "rclk clk 0 1meg" "rclkb clkb 0 1meg" \
        ".tran 0.01n 300n" ".param freq = 13.56e6" ".control" "run" \
        "meas tran t_second when v(clk)=0 rise=2" "meas tran t_third when v(clk)=0 rise=3" \
        "meas tran t_low when v(clk)=-0.08 rise=2" "meas tran t_high when v(clk)=0.08 rise=2" \
        {let period_ns = 1e9 * (t_third - t_second)} {let rise_ns = 1e9 * (t_high - t_low)} \
        {echo "period_ns = $&period_ns"} {echo "rise_ns = $&rise_ns"} ".endc" ".end"] \n]
    close $fh
    lassign [run_ngspice $path] status output
    if {$status} { error $output }
    list [format %.3f [figure $output period_ns]] [format %.3f [figure $output rise_ns]]
} -result {73.746 0.590}

# The drive of the load bench on stand-in pumps of capacitors alone
#   A clock that swings V into C to vss gives out C*V each cycle, and its driver draws
#   C*V*V*f from its supply: 10 pF at 0.4 V gives 4 pC and 1.6 uW at 1 MHz.
proc load_drive {name clk clkb freq} {
    set start [file join $::dir $name.start.spice]
    set fh [open $start w]
    puts $fh ".ic v(vpp)=1.6"
    close $fh
    set lines [split [string map [list {$ROOT} $::root ".include start.spice" ".include $start"] \
        [slurp bench/load.sp]] \n]
    set cells [list ".param vdd = 0.4 iload = 100n" ".subckt xc_pump clk clkb vpp vss" \
        "cclk clk vss $clk" "cclkb clkb vss $clkb" "rvpp vpp vss 1g" ".ends xc_pump"]
    set lines [linsert $lines 1 {*}$cells]

    # Set the frequency after the clock include, as signoff and the held driver do
    set lines [linsert $lines [lsearch -exact $lines ".end"] ".param freq = $freq"]
    set path [file join $::dir $name.sp]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    lassign [run_ngspice $path] status output
    if {$status} { error $output }
    lmap name {q_clk_pc q_clkb_pc p_drive_nw} { format %.4g [figure $output $name] }
}

test bench-drive-hand {the load bench's drive on 10 pF a clock matches C*V and C*V*V*f by hand} -body {
    load_drive drive_equal 10p 10p 1e6
} -result {4 4 3200}

test bench-drive-sides {unequal clocks are read each on its own side, in both orders} -body {
    list [load_drive drive_clk 10p 5p 1e6] [load_drive drive_clkb 5p 10p 1e6]
} -result {{4 2 2400} {2 4 2400}}

test bench-drive-frequency {at 13.56 MHz the drive grows with the frequency: 2 x 1 pF x 0.16 V2 x 13.56 MHz} -body {
    load_drive drive_fast 1p 1p 13.56e6
} -result {0.4 0.4 4339}

test bench-drive-garbled {a garbled drive figure fails to read} -body {
    figure "p_drive_nw = 3.2e3e3" p_drive_nw
} -returnCodes error -result {figure 'p_drive_nw' is not a number: 3.2e3e3}

cleanupTests

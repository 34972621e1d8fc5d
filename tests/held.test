# Held-output bench tests

source [file join [file dirname [info script]] common.tcl]
source bench/held.tcl

set dir [scratch held]

# Write a held printout: the delivered current, then every node with its two levels
proc printout {delivered {levels {}} {skip {}}} {
    set lines [list "delivered = $delivered" "delivered_prior = $delivered"]
    foreach node $::inner_nodes {
        if {$node in $skip} { continue }
        set ends [expr {[dict exists $levels $node] ? [dict get $levels $node] : {0.5 0.5}}]
        lappend lines "node [net_name $node 1]" "level_from = [lindex $ends 0]" "level_to = [lindex $ends 1]"
    }
    join $lines \n
}

# Fall limit over a window of 50 cycles for a judged current of 100 nA
#   0.1 x 100 nA x 1 us x 50 / 66 pF = 7.576 mV
set limit_100n [expr {0.1 * 100e-9 * 1e-6 * 50 / 66e-12}]

# Judgement of the falling test

test held-limit-hand {the fall limit is a tenth of the load's charge per cycle on 66 pF} -body {
    set verdict [judge_held [parse_held [printout 1.2e-7]] 1e-7 50 1e-6]
    format %.1f [expr {1e6 * [dict get $verdict limit]}]
} -result 7575.8

test held-margin-period {the start's margin is 1 mV at 400 mV and 1 MHz and scales with the period: 73.7 uV at 13.56 MHz} -body {
    set saved [list $::clock_freq $::clock_period]
    use_freq 1e6
    set slow [start_margin 0.4]
    use_freq 13.56e6
    set fast [start_margin 0.4]
    lassign $saved ::clock_freq ::clock_period
    list [format %.4f [expr {1e3 * $slow}]] [format %.1f [expr {1e6 * $fast}]]
} -result {1.0000 73.7}

# Release taken off the margin
#   A fall of 1 mV over 50 cycles on 66 pF gives up 1.32 fC a cycle, 1.32 nA, so 120 nA
#   delivered over a 100 nA load leaves 18.68 nA.
test held-release-hand {the greatest fall is taken off the delivered current} -body {
    set levels [dict create xs2.a {0.5 0.4995} n4 {0.5 0.499}]
    set verdict [judge_held [parse_held [printout 1.2e-7 $levels]] 1e-7 50 1e-6]
    list [format %.2f [expr {1e9 * [dict get $verdict release]}]] [format %.2f [expr {1e9 * [dict get $verdict inet]}]]
} -result {1.32 18.68}

test held-fall-just-past {a node falling just past the limit is refused} -body {
    set levels [dict create xs3.a [list 0.5 [expr {0.5 - 1.01 * $limit_100n}]]]
    dict get [judge_held [parse_held [printout 1.2e-7 $levels]] 1e-7 50 1e-6] falling
} -result xs3.a

test held-fall-just-inside {a node falling just inside the limit is accepted} -body {
    set levels [dict create xs3.a [list 0.5 [expr {0.5 - 0.99 * $limit_100n}]]]
    dict get [judge_held [parse_held [printout 1.2e-7 $levels]] 1e-7 50 1e-6] falling
} -result {}

test held-rising-accepted {nodes that rise are not falling} -body {
    set levels [dict create n1 {0.2 0.3} xs6.b {1.1 1.2}]
    dict get [judge_held [parse_held [printout 1.2e-7 $levels]] 1e-7 50 1e-6] falling
} -result {}

test held-worst-either-order {the greatest fall is found in either order of the nodes} -body {
    set first [dict create n1 {0.5 0.499990} n5 {0.5 0.499980}]
    set second [dict create n1 {0.5 0.499980} n5 {0.5 0.499990}]
    lmap levels [list $first $second] {
        format %.1f [expr {1e6 * [dict get [judge_held [parse_held [printout 1.2e-7 $levels]] 1e-7 50 1e-6] worst]}]
    }
} -result {20.0 20.0}

test held-no-load-limit {with no load the limit follows the delivered current} -body {
    set verdict [judge_held [parse_held [printout 2e-10]] 0 100 1e-6]
    format %.4f [expr {1e6 * [dict get $verdict limit]}]
} -result 30.3030

test held-no-load-negative {with no load and a negative current any fall is refused} -body {
    set levels [dict create n2 {0.5 0.4999999}]
    dict get [judge_held [parse_held [printout -1e-12 $levels]] 0 100 1e-6] falling
} -result n2

# Current less the load

test held-current-just-below {a current just below the load gives a negative margin} -body {
    set verdict [judge_held [parse_held [printout 0.999e-7]] 1e-7 50 1e-6]
    expr {[dict get $verdict inet] < 0}
} -result 1

test held-current-just-above {a current just above the load gives a positive margin} -body {
    set verdict [judge_held [parse_held [printout 1.001e-7]] 1e-7 50 1e-6]
    expr {[dict get $verdict inet] > 0}
} -result 1

# Printout

test held-printout-missing-node {a printout that leaves a node out fails} -body {
    parse_held [printout 1e-7 {} {xs4.b}]
} -returnCodes error -result "held: the run printed no levels of xs4.b"

test held-printout-no-current {a printout with no delivered current fails} -body {
    parse_held [join [lrange [split [printout 1e-7] \n] 1 end] \n]
} -returnCodes error -result "held: the run printed no delivered current"

test held-printout-no-prior {a printout with no current of the window before fails} -body {
    parse_held [string map {"delivered_prior = 1e-7\n" ""} [printout 1e-7]]
} -returnCodes error -result "held: the run printed no delivered_prior current"

test held-printout-twice {a printout that gives the delivered current twice fails} -body {
    parse_held "delivered = 2e-7\n[printout 1e-7]"
} -returnCodes error -result "held: the run printed the delivered current twice"

test held-printout-garbled-level {a level that is not a number fails} -body {
    parse_held [string map {"node xdut.n3\nlevel_from = 0.5" "node xdut.n3\nlevel_from = 0.5e"} [printout 1e-7]]
} -returnCodes error -result "held: node xdut.n3 has a level that is not a number: 'level_from = 0.5e'"

test held-printout-cut-short {a printout cut off after a node's first level fails} -body {
    set text [printout 1e-7]
    parse_held [string range $text 0 [expr {[string first "level_to = 0.5\nnode xdut.xs6_b" $text] - 1}]]
} -returnCodes error -result "held: the run printed no levels of xs6.a, xs6.b"

test held-printout-garbled-current {a delivered current that is not a number fails} -body {
    parse_held [string map {"delivered = 1e-7" "delivered = "} [printout 1e-7]]
} -returnCodes error -result "held: the delivered current is not a number: ''"

test held-printout-unknown-node {a node that is not an inner node of the pump fails} -body {
    parse_held "[printout 1e-7]\nnode xdut.x9"
} -returnCodes error -result "held: 'xdut.x9' is not an inner node of the pump"

test held-printout-both-netlists {node names of the flat and the hierarchical netlist read alike} -body {
    list [node_of_net xdut.xs2_b] [node_of_net xdut.xs2.b] [node_of_net xdut.n5]
} -result {xs2.b xs2.b n5}

# Output resistance points

test held-ro-hand {Ro is the chord of the two points} -body {
    format %.4f [expr {[ro_from_points 1.75 1.05e-7 1.85 0.95e-7 1e-7] / 1e6}]
} -result 10.0000

test held-ro-same-side {two points on the same side of the load fail} -body {
    ro_from_points 1.75 1.05e-7 1.85 1.01e-7 1e-7
} -returnCodes error -match glob -result "*do not lie on either side of 100 nA"

test held-ro-swapped {points whose currents are in the wrong order fail} -body {
    ro_from_points 1.75 0.95e-7 1.85 1.05e-7 1e-7
} -returnCodes error -match glob -result "*do not lie on either side of 100 nA"

# Points that the loaded run shows out of reach

test held-ro-reach-falling-below {a loaded VPP that falls and ends a microvolt below the lower point skips the points} -body {
    ro_points_out_of_reach 1.657999 -0.001 1.658
} -match glob -result "held: the loaded VPP ended at 1.6580 V, below the lower point at 1.6580 V, and fell by 0.001 mV*"

test held-ro-reach-rising-below {a loaded VPP below the lower point that still rises runs the points} -body {
    ro_points_out_of_reach 1.648 0.001 1.658
} -result ""

test held-ro-reach-falling-above {a loaded VPP that falls a microvolt above the lower point runs the points} -body {
    ro_points_out_of_reach 1.658001 -5 1.658
} -result ""

test held-ro-reach-level {a loaded VPP that neither rises nor falls runs the points} -body {
    ro_points_out_of_reach 1.0 0 1.658
} -result ""

test held-ro-reach-garbled {a loaded run's figure that is not a number fails} -body {
    ro_points_out_of_reach 1.2 -3.1x 1.658
} -returnCodes error -result "held: the loaded run's drift_mv is not a number: '-3.1x'"

test held-ro-reach-missing {a loaded VPP that the run did not print fails} -body {
    ro_points_out_of_reach "" -3 1.658
} -returnCodes error -result "held: the loaded run's vpp is not a number: ''"

test held-ro-reach-missing-figure {a loaded run with no drift printed gives ro_valid 0 and runs no point} -setup {
    set warm [dict create ro [dict create tt {1.658 1.758}]]
} -body {
    print_ro_points $warm [file join $::dir none] tt 0.4 h n 0 {vpp 0.79}
    file exists [file join $::dir none]
} -result 0 -output "ro_valid = 0\n" -errorOutput "held: the loaded run printed no drift_mv\n"

test held-ro-reach-skipped {a starved loaded run gives ro_valid 0 with its reason and runs no point} -setup {
    set warm [dict create ro [dict create tt {1.658 1.758}]]
} -body {
    print_ro_points $warm [file join $::dir none] tt 0.4 h n 0 {vpp 0.788579 drift_mv -152.52}
    file exists [file join $::dir none]
} -result 0 -output "ro_valid = 0\n" -match glob -errorOutput "held: the loaded VPP ended at 0.7886 V, below the lower point at 1.6580 V, and fell by 152.5 mV*"

# Recorded levels

proc write_warm {name text} {
    set path [file join $::dir $name]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

proc level_text {corner vhold {drop {}}} {
    set line [list level $corner 0 0.4 $vhold]
    foreach node $::inner_nodes {
        if {$node eq $drop} { continue }
        lappend line $node 0.5
    }
    return $line
}

test held-warm-reads {recorded levels are found by their condition} -body {
    set path [write_warm good.warm "netlist abc\n[level_text tt 1.6]\nro tt 2.15 2.25"]
    set warm [read_warm $path]
    list [dict get [warm_levels $warm tt 0 0.40 1.60] xs6.b] [dict get $warm ro tt]
} -result {0.5 {2.15 2.25}}

test held-warm-missing-condition {a condition with no recorded levels fails} -body {
    set warm [read_warm [write_warm good.warm "netlist abc\n[level_text tt 1.6]"]]
    warm_levels $warm ss_cold 0 0.4 1.6
} -returnCodes error -match glob -result "held: no levels are recorded for ss_cold, *"

test held-warm-missing-node {a level line that leaves a node out fails} -body {
    read_warm [write_warm drop.warm "netlist abc\n[level_text tt 1.6 xs1.a]"]
} -returnCodes error -match glob -result "*does not give every inner node once"

test held-warm-garbled {a level that is not a number fails} -body {
    read_warm [write_warm garbled.warm "netlist abc\n[string map {0.5 x} [level_text tt 1.6]]"]
} -returnCodes error -match glob -result "*has a value that is not a number"

test held-warm-no-digest {a file with no netlist digest fails} -body {
    read_warm [write_warm nodigest.warm [level_text tt 1.6]]
} -returnCodes error -match glob -result "*names no netlist digest"

test held-warm-missing-file {a missing file fails} -body {
    read_warm [file join $dir absent.warm]
} -returnCodes error -match glob -result "held: cannot read the recorded levels *absent.warm"

test held-warm-points {recorded load and open points are found by corner, amplitude and kind} -body {
    set warm [read_warm [write_warm points.warm "netlist abc\npoint tt 0.4 load 0.1774\npoint tt 0.2 open 0.4153"]]
    list [warm_point $warm tt 0.40 load] [warm_point $warm tt 0.2000 open] [catch {warm_point $warm ss_cold 0.4 load} message] \
        [string match "held: no load point is recorded for ss_cold at vdd 0.4 V*" $message]
} -result {0.1774 0.4153 1 1}

test held-warm-point-kind {a point of an unknown kind fails} -body {
    read_warm [write_warm kind.warm "netlist abc\npoint tt 0.4 nokit 0.1774"]
} -returnCodes error -match glob -result "*names the point 'nokit', not load or open"

test held-warm-point-garbled {a point that is not a number, or a short point line, fails} -body {
    list [catch {read_warm [write_warm pg.warm "netlist abc\npoint tt 0.4 load 0.17x"]} message] \
        [string match "*has a value that is not a number" $message] \
        [catch {read_warm [write_warm ps.warm "netlist abc\npoint tt 0.4 load"]} message] \
        [string match "*is not 'point CORNER VDD KIND VHOLD'" $message]
} -result {1 1 1 1}

test held-warm-ro-order {output resistance points in the wrong order fail} -body {
    read_warm [write_warm ro.warm "netlist abc\nro tt 2.25 2.15"]
} -returnCodes error -match glob -result "*gives a low point that is not below the high one"

# Start levels

test held-start-below {every inner node starts a margin below its recorded level} -body {
    set levels [dict get [read_warm netlist/xc_pump.warm] levels [condition_key tt 0 0.4 1.6]]
    set high {}
    set lines [split [start_lines [levels_start $levels 0.004] 1.6 1] \n]
    foreach line [lrange $lines 1 end] {
        regexp {^\.ic v\(xdut\.(\S+)\)=(\S+)$} $line -> net value
        set node [node_of_net xdut.$net]
        if {$value > [dict get $levels $node] - 0.004 + 1e-6} { lappend high $node }
    }
    list [llength $lines] [lindex $lines 0] $high
} -result {18 {.ic v(vpp)=1.600000} {}}

test held-start-ladder {a ladder start takes the pump's ladder at the held level, in flat names} -body {
    set text [start_lines [ladder_start] 1.6 1]
    list [lindex [split $text \n] 0] [regexp -all {xdut\.xs[1-6]_[ab]} $text] [regexp -all {xdut\.xs[1-6]\.} $text]
} -result {{.param top = 1.6} 12 0}

test held-start-unknown {a start of an unknown kind fails} -body {
    start_lines [dict create kind guess] 1.6 1
} -returnCodes error -result "held: unknown start 'guess'"

test held-warm-netlist {the recorded levels were made from the pump's present netlist} -body {
    set warm [read_warm netlist/xc_pump.warm]
    expr {[dict get $warm netlist] eq [netlist_digest build/extracted/xc_pump.spice]}
} -result 1

# The Dickson peer's nodes, netlists and start levels

test held-pump-of-netlist {the pump and its netlist kind are read from either pump's netlists} -body {
    list [netlist_pump ".subckt sd_stage in out clk vss\n.ends\n.subckt sd_pump clk clkb vpp vss\n.ends"] \
        [netlist_pump "* extracted\n.subckt sd_pump clk clkb vpp vss\n.ends"] \
        [netlist_pump ".subckt xc_stage in out clk clkb vss\n.ends\n.subckt xc_pump clk clkb vpp vss\n.ends"] \
        [netlist_pump ".subckt xc_pump clk clkb vpp vss\n.ends"]
} -result {{sd_pump 0} {sd_pump 1} {xc_pump 0} {xc_pump 1}}

test held-pump-of-netlist-none {a netlist that holds no pump fails} -body {
    netlist_pump ".subckt sd_pumpx clk clkb vpp vss\n.ends"
} -returnCodes error -result "held: the netlist holds no pump (xc_pump or sd_pump or xc_pump_13m56)"

test held-pump-of-netlist-both {a netlist that holds both pumps fails} -body {
    netlist_pump ".subckt sd_pump clk clkb vpp vss\n.ends\n.subckt xc_pump clk clkb vpp vss\n.ends"
} -returnCodes error -result "held: the netlist holds more than one pump (xc_pump or sd_pump or xc_pump_13m56)"

test held-pump-unknown {a pump that the bench does not hold fails} -body {
    use_pump nokit_pump
} -returnCodes error -result "held: 'nokit_pump' is not a pump that the bench holds"

test held-sd-nodes {the Dickson's inner nodes are its six stage outputs, and no branch node} -setup {
    use_pump sd_pump
} -body {
    list [node_of_net xdut.n6] [catch {node_of_net xdut.xs1_a}] [llength $::inner_nodes]
} -cleanup { use_pump xc_pump } -result {n6 1 6}

test held-xc-no-n6 {n6 is not an inner node of the cross-coupled pump, whose sixth output is VPP} -body {
    node_of_net xdut.n6
} -returnCodes error -result "held: 'xdut.n6' is not an inner node of the pump"

# The equal-drop ladder at 400 mV and VPP 0.2 V: drop = (2.4 - 0.2)/7 = 0.314286 V, so
#   n1 = -drop, n2 = 2(0.4) - 2 drop, n5 = 4(0.4) - 5 drop, n6 = 6(0.4) - 6 drop
test held-sd-ladder-hand {the Dickson's ladder has equal diode drops, nodes on CLKB a swing up} -body {
    set levels [ic_levels bench/ladder_sd_pump.spice {amplitude 0.4 top 0.2}]
    lmap node {n1 n2 n5 n6} { format %.6f [dict get $levels xdut.$node] }
} -result {-0.314286 0.171429 0.028571 0.514286}

test held-sd-ladder-last-drop {the Dickson's last node sits one drop above VPP at a high clock} -body {
    set levels [ic_levels bench/ladder_sd_pump.spice {amplitude 0.4 top -0.3}]
    list [dict get $levels vpp] [expr {abs([dict get $levels xdut.n6] - (-0.3) - (2.4 + 0.3) / 7) < 1e-12}]
} -result {-0.3 1}

# Ladder levels of the Dickson as node names of the bench
proc sd_ladder {top} {
    set levels [dict create]
    dict for {net level} [ic_levels bench/ladder_sd_pump.spice [list amplitude 0.4 top $top]] {
        if {$net ne "vpp"} { dict set levels [string range $net 5 end] $level }
    }
    return $levels
}

test held-sd-scaled-through-zero {the Dickson's levels move to a held level of 0 V or below as its ladder does} -setup {
    use_pump sd_pump
} -body {
    set moved [scaled_levels [sd_ladder 0.2] 0.2 -0.3]
    set ladder [sd_ladder -0.3]
    lmap node $::inner_nodes { expr {abs([dict get $moved $node] - [dict get $ladder $node]) < 1e-12} }
} -cleanup { use_pump xc_pump } -result {1 1 1 1 1 1}

test held-sd-deck {the held deck holds the netlist's pump and prints its nodes} -setup {
    use_pump sd_pump
} -body {
    set text [held_deck bench/held.sp h.spice n.spice {vdd 0.2} 1]
    list [regexp -all -line {^xdut clk clkb vpp 0 sd_pump$} $text] \
        [regexp -all -line {^foreach node xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6$} $text] \
        [regexp -all -line {^[^*].*(xc_pump|xdut\.xs)} $text]
} -cleanup { use_pump xc_pump } -result {1 1 0}

test held-xc-deck {the held deck holds the cross-coupled pump with both branches of every stage} -body {
    set text [held_deck bench/held.sp h.spice n.spice {vdd 0.2} 1]
    list [regexp -all -line {^xdut clk clkb vpp 0 xc_pump$} $text] \
        [regexp -all {xdut\.xs[1-6]_[ab]} $text]
} -result {1 12}

test held-netlist-other-pump {a netlist of the other pump fails} -body {
    netlist_is_flat ".subckt sd_pump clk clkb vpp vss\n.ends"
} -returnCodes error -result "held: the netlist holds sd_pump, not xc_pump"

test held-sd-warm-netlist {the Dickson's recorded levels were made from its present netlist} -setup {
    use_pump sd_pump
} -body {
    set warm [read_warm netlist/sd_pump.warm]
    expr {[dict get $warm netlist] eq [netlist_digest build/extracted/sd_pump.spice]}
} -cleanup { use_pump xc_pump } -result 1

# The Dickson's held level at 100 nA by the chord of its two held points, against the load
#   bench's own reading, a second simulation of the figure: the sign-off run of 14:47 on
#   2026-12-24 read 0.1774 V (points) and 0.1712 V (load) at tt
test held-sd-vpp-chord-hand {the held level at 100 nA lies on the chord of the two points} -body {
    # tt: 123.7 nA at 0.1253 V and 78.24 nA at 0.2253 V
    set ro [ro_from_points 0.1253 123.7e-9 0.2253 78.24e-9 1e-7]
    format "%.4f %.4f" [expr {$ro / 1e6}] [expr {0.1253 + $ro * (123.7e-9 - 1e-7)}]
} -result {2.1997 0.1774}

# Load bench at another current

source study/load_at.tcl

test held-load-at-reads {the load figures of every corner are read from the printout} -body {
    load_figures "load tt vstart=1.6 iload=1.1e-07: vpp=2.19, drift_mv=3.1\nload ss_cold vstart=1.6 iload=1.1e-07: drift_mv=9, vpp=1.67"
} -result {tt 2.19 ss_cold 1.67}

test held-load-at-no-vpp {a run that printed no vpp fails} -body {
    load_figures "load tt vstart=1.6 iload=1.1e-07: drift_mv=3.1, ro_vpp=2"
} -returnCodes error -result "load_at.tcl: the run at tt printed no vpp: load tt vstart=1.6 iload=1.1e-07: drift_mv=3.1, ro_vpp=2"

test held-load-at-garbled {a vpp that is not a number fails} -body {
    load_figures "load tt vstart=1.6: vpp=2.1x9"
} -returnCodes error -result "load_at.tcl: the vpp of tt is not a number: 2.1x9"

test held-load-at-empty {a printout with no load run fails} -body {
    load_figures "Not a sign-off."
} -returnCodes error -result "load_at.tcl: the printout holds no load run"

# Search for the load point, on a made-up pump curve in place of the warm runs

proc search_on_curve {curve vstart} {
    rename warm_condition real_warm_condition
    proc warm_condition {dir name start vdd vhold drive header netlist flat} "[list apply [list v $curve]] \$vhold"
    set status [catch {find_load_point $::dir [ladder_start] 0.4 $vstart 0 1e-7 h n 1} result]
    rename warm_condition {}
    rename real_warm_condition warm_condition
    if {$status} { error $result }
    format %.3f [dict get $result vpp]
}

# A pump of 2.28 V open circuit and 0.55 MOhm with a bent top, 100 nA at 2.2145 V
set steep {
    set i [expr {(2.28 - $v) / 0.55e6 - 0.05e-6 * (($v - 1.6) ** 2)}]
    dict create levels [dict create n1 [expr {$v / 6}]] delivered $i
}
# A weak pump of 383 nA short circuit and 6.4 MOhm, 100 nA at 1.8199 V
set weak {
    set i [expr {383e-9 - 155.5e-9 * $v}]
    dict create levels [dict create n1 [expr {$v / 6}]] delivered $i
}

# Each found level delivers within 2 nA of 100 nA: within 5 mV at 0.55 MOhm, 13 mV at 6.4 MOhm
test held-search-steep {the search finds the load point above its start on a steep curve} -body {
    expr {abs([search_on_curve $steep 1.6] - 2.2145) < 0.005}
} -result 1

test held-search-from-above {the search finds the load point below its start} -body {
    expr {abs([search_on_curve $weak 2.5] - 1.8199) < 0.013}
} -result 1

test held-search-never {a curve that never reaches the load fails} -body {
    search_on_curve {dict create levels [dict create n1 [expr {$v / 6}]] delivered 5e-8} 1.6
} -returnCodes error -result "held: no held level within 2% of the load current, or within 0.002 V of no current, was found in 16 steps"

# Search for the open point: the level where the pump stops delivering, closed to a bracket of
#   2 mV and ended on its lower level, where the pump still delivers
proc open_on_curve {curve vstart} {
    rename warm_condition real_warm_condition
    proc warm_condition {dir name start vdd vhold drive header netlist flat} "[list apply [list v $curve]] \$vhold"
    set status [catch {find_load_point $::dir [ladder_start] 0.2 $vstart 0 0 h n 1} result]
    rename warm_condition {}
    rename real_warm_condition warm_condition
    if {$status} { error $result }
    format %.4f [dict get $result vpp]
}

# A Dickson at 200 mV that stops delivering at 0.4173 V, with a bent curve
set dickson_open {
    set i [expr {1e-9 * (0.4173 - $v) * (1 + 4 * (0.4173 - $v))}]
    dict create levels [dict create n1 [expr {$v / 7}]] delivered $i
}

test held-search-open {the open point lies within 2 mV below the level where the pump stops delivering} -body {
    set result {}
    foreach vstart {0.25 0.6} {
        set v [open_on_curve $dickson_open $vstart]
        lappend result [expr {$v <= 0.4173 && $v > 0.4153}]
    }
    set result
} -result {1 1}

test held-search-open-never {a curve that delivers at every level fails} -body {
    open_on_curve {dict create levels [dict create n1 [expr {$v / 7}]] delivered 1e-12} 0.25
} -returnCodes error -match glob -result "held: no held level within 2% of the load current, or within 0.002 V of no current, *"

# Held runs on the extracted pump at ss_cold and 200 mV, where the pump settles slowest
#   signoff runs the held bench from the recorded levels, and its kit header and netlist then
#   serve a run from levels planted 20 mV higher, which hold charge to give.

set held_sim [file join $dir sim]

test held-accepts-recorded-start {the recorded start less its margin settles and delivers at ss_cold} -body {
    set command [list signoff sim signoff/xc_pump.toml held --corner ss_cold --samples 0 --out $held_sim \
        --at vdd=0.2 --at vstart=0.7 --at iload=0 --at drive=0]
    if {[catch {exec {*}$command 2>@1} output]} { error $output }
    set logs [glob -nocomplain $held_sim/spec/held/*/command.log]
    if {[llength $logs] != 1} { error "expected one held run, found [llength $logs]" }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp [lindex $logs 0]]] {
        dict set figures $name $value
    }
    list [expr {[dict get $figures inet_na] > 0}] [format "delivered %.4g nA, greatest fall %.3g uV" \
        [dict get $figures delivered_na] [dict get $figures fall_uv]]
} -match glob -result {1 *}

test held-refuses-charged-start {a start 20 mV above the recorded levels is refused as still falling} -body {
    set folder [file dirname [lindex [glob $held_sim/spec/held/*/command.log] 0]]
    set warm [read_warm netlist/xc_pump.warm]
    set key [condition_key ss_cold 0 0.2 0.7]
    set levels [dict get $warm levels $key]
    dict for {node level} $levels { dict set levels $node [expr {$level + 0.02}] }
    dict set warm levels $key $levels
    set run [held_run [file join $dir charged] charged $warm ss_cold 0 0.2 0.7 0 \
        [file join $folder header.spice] [file join $folder cells.spice] 1]
    list [expr {[unsettled_reason $run] ne ""}] [format "greatest fall %.3g uV against %.3g uV" \
        [expr {1e6 * [dict get $run worst]}] [expr {1e6 * [dict get $run limit]}]]
} -match glob -result {1 *}

# Check the cycle counts of a held run by pump and amplitude
test held-run-counts-pump {a held run is two windows on either pump, and the Dickson's slow run takes a tighter tolerance} -body {
    use_pump sd_pump
    set dickson [list [run_counts 0.2] [run_counts 0.4] [run_reltol 0.2] [run_reltol 0.4]]
    use_pump xc_pump
    list [run_counts 0.2] [run_counts 0.4] [run_reltol 0.2] [run_reltol 0.4] {*}$dickson
} -result {{cycles 200 window 100} {cycles 80 window 40} 1e-3 1e-3 {cycles 200 window 100} {cycles 80 window 40} 1e-4 1e-3}

# Check the count of cycles that a row may set
test held-row-counts-default {a row that sets no count keeps its amplitude's two windows} -body {
    list [row_counts 0.4 ""] [row_counts 0.2 ""]
} -result {{cycles 80 window 40} {cycles 200 window 100}}

test held-row-counts-lead {a row's count lengthens the first window and keeps the judged one} -body {
    list [row_counts 0.4 400] [row_counts 0.2 400] [row_counts 0.4 80]
} -result {{cycles 400 window 40} {cycles 400 window 100} {cycles 80 window 40}}

test held-row-counts-short {a count one cycle short of two windows is refused} -body {
    row_counts 0.2 199
} -returnCodes error -result {the run's count of cycles '199' is not a whole number of at least two windows (200)}

test held-row-counts-garbled {a count that is not a whole number is refused} -body {
    list [catch {row_counts 0.4 4e2} a] [catch {row_counts 0.4 four} b] $b
} -result {1 1 {the run's count of cycles 'four' is not a whole number of at least two windows (80)}}

test held-run-options {a run's option line gives its relative tolerance and the absolute one of its amplitude} -body {
    use_pump sd_pump
    set dickson [concat [run_options 0.2] [run_options 0.4]]
    use_pump xc_pump
    concat [run_options 0.05] [run_options 0.4] $dickson
} -result {{.option reltol=1e-3 abstol=1e-16} {.option reltol=1e-3 abstol=1e-14} {.option reltol=1e-4 abstol=1e-16} {.option reltol=1e-3 abstol=1e-14}}

test held-run-options-relative {a load, open or sine run takes the relative tolerance alone} -body {
    use_pump sd_pump
    set dickson [run_options 0.2 0]
    use_pump xc_pump
    concat [run_options 0.2 0] [run_options 0.4 0] $dickson
} -result {{.option reltol=1e-3} {.option reltol=1e-3} {.option reltol=1e-4}}

# Check the Dickson's held open condition at 200 mV and ss_cold, where it settles slowest, from
#   the levels that make warm-peer recorded
test held-sd-open-200mv-ss-cold {the Dickson held at 0.25 V at 200 mV settles and delivers at ss_cold} -body {
    set out [file join $dir sd_sim]
    set command [list signoff sim signoff/sd_pump.toml held --corner ss_cold --samples 0 --out $out \
        --at vdd=0.2 --at vstart=0.25 --at iload=0 --at drive=0]
    if {[catch {exec {*}$command 2>@1} output]} { error $output }
    if {![regexp -line {inet_na=(\S+?),} $output -> inet]} { error "no held figure in: $output" }
    expr {$inet > 0}
} -result 1

# Check the held deck's count of the delivered current
#   A stand-in pump feeds 2 pA into VPP and couples the clock into it through 1 pF, whose
#   displacement current at each edge is some microamperes. Over whole cycles the count must
#   give back the 2 pA, with either drive, as a second simulation of the delivered figure.
proc held_stand_in_deck {drive} {
    set lines [list "Held count check" ".subckt xc_pump clk clkb vpp vss"]
    for {set k 1} {$k <= 6} {incr k} {
        set out [expr {$k == 6 ? "vpp" : "n$k"}]
        lassign [expr {$k % 2 ? {clk clkb} : {clkb clk}}] clock_a clock_b
        lappend lines "ca$k xs$k.a $clock_a 5p" "cb$k xs$k.b $clock_b 5p" "rout$k $out vss 1e15"
    }
    lappend lines "ccouple clk vpp 1p" "ifeed vss vpp 2p" ".ends xc_pump"
    lappend lines ".param vdd = 0.05 vstart = 0.048 drive = $drive cycles = 40 window = 10"
    foreach line [lrange [split [slurp bench/held.sp] \n] 1 end] {
        lappend lines [string map [list {$ROOT} $::root] $line]
    }
    set folder [file join $::dir count_$drive]
    file mkdir $folder
    set fh [open [file join $folder start.spice] w]
    puts $fh "* no recorded levels"
    puts $fh [join [run_options 0.05] \n]
    close $fh
    set deck [file join $folder held.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    return $deck
}

test held-deck-count {the held deck's count gives back a known current under both drives} -body {
    set result {}
    foreach drive {0 1} {
        set deck [held_stand_in_deck $drive]
        set status [catch {exec sh -c "cd [file dirname $deck] && ngspice -b held.sp" 2>@1} output]
        if {$status} { error $output }
        lappend result [format %.4f [expr {1e12 * [dict get [parse_held $output] delivered]}]]
    }
    set result
} -result {2.0000 2.0000}

# Check that the held deck reads each level on the flat part of the clocks
#   In the stand-in each branch is 5 pF to its clock alone, so it follows its clock: it sits at
#   0 V, or at the swing, on the flat part before each edge, and moves by the swing over the
#   edge. At 13.56 MHz and 400 mV every level read at both ends of the window must be one of
#   those two flat levels within 1 uV.
test held-deck-level-flat {the held deck reads every branch level before its edge, not within it} -body {
    set deck [held_stand_in_deck 0]
    set text [slurp $deck]
    set text [string map {".param vdd = 0.05 vstart = 0.048 drive = 0 cycles = 40 window = 10"
        ".param vdd = 0.4 vstart = 0.048 drive = 0 cycles = 40 window = 10\n.param freq = 13.56e6"} $text]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set status [catch {exec sh -c "cd [file dirname $deck] && ngspice -b held.sp" 2>@1} output]
    if {$status} { error $output }
    set off {}
    foreach {- node from to} [regexp -all -inline {node (xdut\.xs\d\.[ab])\s+level_from = (\S+)\s+level_to = (\S+)} $output] {
        foreach level [list $from $to] {
            if {min(abs($level), abs($level - 0.4), abs($level + 0.4)) > 1e-6} { lappend off "$node $level" }
        }
    }
    list [llength [regexp -all -inline {node xdut\.xs\d\.[ab]} $output]] $off
} -result {12 {}}

# Run parameters and the clock frequency

# Write a deck body with a default of its own, a control block and an .end
proc freq_body {name end} {
    set path [file join $::dir $name.sp]
    set lines [list "Frequency body" ".param freq = 1e6" ".control" "echo body" ".endc"]
    if {$end} { lappend lines ".end" }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

test held-params-after-body {the run's parameters follow the body's default and come before .end} -body {
    set text [assemble_deck [freq_body with_end 1] header.spice cells.spice {freq 13.56e6 vdd 0.4} 0]
    set lines [split $text \n]
    list [lsearch -exact $lines ".param freq = 1e6"] [lsearch -exact $lines ".param freq = 13.56e6"] \
        [lsearch -exact $lines ".param vdd = 0.4"] [lsearch -exact $lines ".end"] [llength $lines]
} -result {3 7 8 9 11}

test held-params-no-end {a body without .end takes the run's parameters at its close} -body {
    lrange [split [assemble_deck [freq_body no_end 0] header.spice cells.spice {freq 2e6} 0] \n] end-2 end
} -result {.endc {} {.param freq = 2e6}}

test held-freq-period {a run at 13.56 MHz takes its period from the frequency} -body {
    use_freq 13.56e6
    set result [list $::clock_freq [format %.5g $::clock_period]]
    use_freq 1e6
    lappend result [format %.5g $::clock_period]
} -result {13.56e6 7.3746e-08 1e-06}

test held-freq-garbled {a garbled, zero or negative clock frequency fails} -body {
    lmap freq {13.56meg 0 -1e6 {}} { catch {use_freq $freq} }
} -result {1 1 1 1}

cleanupTests

# Pumps of the held bench

# Inner nodes, stage subcircuit, inner capacitance, level move and slow-run tolerance of each pump
#   The capacitance is rounded up: 12 branches of 5.13 pF and about 0.3 pF each, or 6 Dickson
#   outputs of 10.26 pF and about 0.4 pF each. Node k of the Dickson moves by k/7 of a change of
#   the held level, as its ladder does, also to 0 V or below.
#   The slow-run tolerance is ngspice's reltol at 200 mV and below. At ss_cold the Dickson
#   carries some 13 pA through diodes into 10 pF nodes, and at the default of 1e-3 each new run
#   drives a slow mode in which its odd and even outputs move apart by 10 uV to 20 uV a window
#   for thousands of cycles, from the recorded levels or from the end of a run of 20,000 cycles
#   alike; at 1e-4 they move by less than 5 uV.
set ::pumps {
    xc_pump {
        nodes {n1 n2 n3 n4 n5 xs1.a xs1.b xs2.a xs2.b xs3.a xs3.b xs4.a xs4.b xs5.a xs5.b
            xs6.a xs6.b}
        stage xc_stage
        capacitance 66e-12
        move proportional
        slow_reltol 1e-3
    }
    sd_pump {
        nodes {n1 n2 n3 n4 n5 n6}
        stage sd_stage
        capacitance 66e-12
        move {equal_drop 7}
        slow_reltol 1e-4
    }
}

# Add a cross-coupled pump of any stage count to the table
#   Its inner nodes are the stage outputs n1 to n(N-1) and both branches of every stage, and
#   its capacitance is every branch's units of 1.2825 pF with 0.3 pF of switch and wiring each,
#   rounded up to a whole picofarad. Its ladder is typed out from the stage count.
proc chain_pump {cell stages units stage} {
    if {![string is integer -strict $stages] || $stages < 2} {
        error "held: a chain pump needs two stages or more, not '$stages'"
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "held: a branch needs one capacitor unit or more, not '$units'"
    }
    set nodes {}
    for {set k 1} {$k < $stages} {incr k} { lappend nodes n$k }
    for {set k 1} {$k <= $stages} {incr k} { lappend nodes xs$k.a xs$k.b }
    set capacitance [expr {ceil(2 * $stages * ($units * 1.2825 + 0.3)) * 1e-12}]
    dict set ::pumps $cell [dict create nodes $nodes stage $stage capacitance $capacitance \
        move proportional slow_reltol 1e-3 ladder [list chain $stages]]
}

# Type out the ladder start of a cross-coupled chain of N stages
#   Stage k's output starts at k top/N. The branch whose clock starts high sits at its stage
#   output and the other a full swing below it, as in the six-stage pump's ladder file.
proc chain_ladder {stages} {
    set lines [list "* Ladder start of a cross-coupled pump of $stages stages, typed out by bench/pumps.tcl" \
        ".param ladder = \{top/$stages\}"]
    for {set k 1} {$k <= $stages} {incr k} {
        set out [expr {$k == $stages ? "v(vpp)" : "v(xdut.n$k)"}]
        set level "$k*ladder"
        lassign [expr {$k % 2 ? [list "$level-amplitude" $level] : [list $level "$level-amplitude"]}] a b
        lappend lines ".ic $out=\{$level\} v(xdut.xs$k.a)=\{$a\} v(xdut.xs$k.b)=\{$b\}"
    }
    join $lines \n
}

# Return the ladder start of the bench's pump
proc ladder_text {} {
    if {[dict exists $::pumps $::pump ladder]} {
        lassign [dict get $::pumps $::pump ladder] kind stages
        if {$kind ne "chain"} { error "held: unknown ladder '$kind' of $::pump" }
        return [chain_ladder $stages]
    }
    string trimright [slurp [ladder_path]]
}

# Add every other cross-coupled pump of the layout's parameter table, with its stage count and
#   units per branch
source [file join [file dirname [file dirname [file normalize [info script]]]] layout pumps.tcl]
foreach cell [dict keys $::pump_table] {
    if {[dict exists $::pumps $cell]} { continue }
    set parameters [pump_parameters $cell]
    chain_pump $cell [dict get $parameters stages] \
        [expr {[dict get $parameters rows] * [dict get $parameters cols]}] [dict get $parameters stage]
}

# Take one pump's nodes and capacitance as the bench's
proc use_pump {cell} {
    if {![dict exists $::pumps $cell]} { error "held: '$cell' is not a pump that the bench holds" }
    set ::pump $cell
    set ::inner_nodes [dict get $::pumps $cell nodes]
    set ::branch_capacitance [dict get $::pumps $cell capacitance]
}
use_pump xc_pump

# Name a node of the pump as the netlist does
proc net_name {node flat} {
    if {$flat} { set node [string map {. _} $node] }
    return "xdut.$node"
}

# Read the inner node's own name back from a net name of either netlist
proc node_of_net {net} {
    if {![regexp {^xdut\.(\S+)$} $net -> node]
        || [set node [string map {_ .} $node]] ni $::inner_nodes} {
        error "held: '$net' is not an inner node of the pump"
    }
    return $node
}

# Say which pump a netlist holds, and whether it is the flat extracted one
proc netlist_pump {text} {
    set found {}
    dict for {cell pump} $::pumps {
        if {[regexp -line "^\\.subckt $cell\\M" $text]} { lappend found $cell }
    }
    if {[llength $found] != 1} {
        error "held: the netlist holds [expr {[llength $found] ? {more than one} : {no}}] pump ([join [dict keys $::pumps] { or }])"
    }
    set cell [lindex $found 0]
    set flat [expr {![regexp -line "^\\.subckt [dict get $::pumps $cell stage]\\M" $text]}]
    list $cell $flat
}

# Say whether a netlist of the bench's pump is the flat extracted one
proc netlist_is_flat {text} {
    lassign [netlist_pump $text] cell flat
    if {$cell ne $::pump} { error "held: the netlist holds $cell, not $::pump" }
    return $flat
}

# Find the ladder start of the bench's pump
proc ladder_path {} {
    file join $::bench_dir ladder_$::pump.spice
}

# Move levels to a new held level
proc scaled_levels {levels from to} {
    set move [dict get $::pumps $::pump move]
    set scaled [dict create]
    dict for {node level} $levels {
        switch -- [lindex $move 0] {
            proportional {
                dict set scaled $node [expr {$level * $to / $from}]
            }
            equal_drop {
                if {![regexp {^n(\d+)$} $node -> k]} { error "held: $node is not a stage output" }
                dict set scaled $node [expr {$level + $k * ($to - $from) / double([lindex $move 1])}]
            }
            default { error "held: unknown level move '$move' of $::pump" }
        }
    }
    return $scaled
}

# Judgement of held runs

# Share of the judged current that falling inner nodes may release
set ::fall_share 0.1

# Read a held run's printout: the delivered currents, then each node's name followed by its
#   levels at both ends of the window
proc parse_held {text} {
    set result [dict create nodes {}]
    set net ""
    set ends {}
    foreach line [split $text \n] {
        if {[regexp {^(delivered|delivered_prior) = (\S*)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "held: the $name current is not a number: '$value'" }
            if {[dict exists $result $name]} { error "held: the run printed the $name current twice" }
            dict set result $name $value
        } elseif {[regexp {^node (\S+)$} $line -> name]} {
            set net $name
            set ends {}
            node_of_net $net
        } elseif {[regexp {^level_(from|to) = (\S*)$} $line -> end value]} {
            if {$net eq ""} { error "held: a level comes before any node name: '$line'" }
            if {![string is double -strict $value]} {
                error "held: node $net has a level that is not a number: '$line'"
            }
            dict set ends $end $value
            if {[dict size $ends] == 2} {
                dict set result nodes [node_of_net $net] [list [dict get $ends from] [dict get $ends to]]
                set net ""
            }
        } elseif {[regexp {^(delivered|node|level_)} $line]} {
            error "held: cannot read the line '$line'"
        }
    }
    foreach name {delivered delivered_prior} {
        if {![dict exists $result $name]} { error "held: the run printed no $name current" }
    }
    set missing {}
    foreach node $::inner_nodes {
        if {![dict exists $result nodes $node]} { lappend missing $node }
    }
    if {[llength $missing]} { error "held: the run printed no levels of [join $missing {, }]" }
    return $result
}

# Judge a held run
#   A node falls when its fall over the window, on the whole inner capacitance, releases more
#   charge per cycle than fall_share of the judged current: the load, or the delivered current
#   where there is no load. The greatest fall, on the whole capacitance, is also taken off the
#   delivered current, so that a margin over the load never rests on charge given up.
proc judge_held {result iload window period} {
    set delivered [dict get $result delivered]
    set judged [expr {$iload > 0 ? $iload : max($delivered, 0.0)}]
    set limit [expr {$::fall_share * $judged * $period * $window / $::branch_capacitance}]
    set falling {}
    set worst 0.0
    dict for {node ends} [dict get $result nodes] {
        lassign $ends from to
        set fall [expr {$from - $to}]
        if {$fall > $worst} { set worst $fall }
        if {$fall > $limit} { lappend falling $node }
    }
    set release [expr {$::branch_capacitance * $worst / ($window * $period)}]
    dict create inet [expr {$delivered - $iload - $release}] release $release limit $limit \
        worst $worst falling $falling
}

# Say why a judged held run is not settled, or nothing
proc unsettled_reason {run} {
    if {![llength [dict get $run falling]]} { return "" }
    format "inner nodes still falling over the window: %s (the greatest fall is %.3g uV, the limit %.3g uV)" \
        [join [dict get $run falling] {, }] [expr {1e6 * [dict get $run worst]}] \
        [expr {1e6 * [dict get $run limit]}]
}

# Print a held run's figures under a prefix
proc print_held {prefix run} {
    puts [format "%sinet_na = %.6g" $prefix [expr {1e9 * [dict get $run inet]}]]
    puts [format "%sdelivered_na = %.6g" $prefix [expr {1e9 * [dict get $run delivered]}]]
    puts [format "%srelease_na = %.6g" $prefix [expr {1e9 * [dict get $run release]}]]
    puts [format "%sfall_uv = %.6g" $prefix [expr {1e6 * [dict get $run worst]}]]
    puts [format "%sfall_limit_uv = %.6g" $prefix [expr {1e6 * [dict get $run limit]}]]
    foreach node $::inner_nodes {
        lassign [dict get $run nodes $node] from to
        puts [format "%sfall_%s_uv = %.6g" $prefix [string map {. _} $node] [expr {1e6 * ($from - $to)}]]
    }
}

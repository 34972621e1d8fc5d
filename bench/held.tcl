#!/usr/bin/env tclsh
# Held-output bench driver

set ::bench_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::bench_dir]

# The pumps that the bench holds: their inner nodes (stage outputs, then for the cross-coupled
#   pump both branches of every stage), the subcircuit of a stage, which only the hierarchical
#   netlist holds, and the whole capacitance of the inner nodes
#   xc_pump: 12 branches of 5.13 pF at nominal passives and about 0.3 pF of switch and wiring on
#   each, rounded up. sd_pump: 6 stage outputs of two branches, 10.26 pF, and about 0.4 pF of
#   diode and wiring on each (the extracted stage has 370 fF of wiring), 64.4 pF, taken as the
#   same 66 pF.
set ::pumps {
    xc_pump {
        nodes {n1 n2 n3 n4 n5 xs1.a xs1.b xs2.a xs2.b xs3.a xs3.b xs4.a xs4.b xs5.a xs5.b
            xs6.a xs6.b}
        stage xc_stage
        capacitance 66e-12
    }
    sd_pump {
        nodes {n1 n2 n3 n4 n5 n6}
        stage sd_stage
        capacitance 66e-12
    }
}

# Take one pump's nodes and capacitance as the bench's
proc use_pump {cell} {
    if {![dict exists $::pumps $cell]} { error "held: '$cell' is not a pump that the bench holds" }
    set ::pump $cell
    set ::inner_nodes [dict get $::pumps $cell nodes]
    set ::branch_capacitance [dict get $::pumps $cell capacitance]
}
use_pump xc_pump

# Share of the judged current that falling inner nodes may release
set ::fall_share 0.1

# Start below the recorded levels by this share of the clock amplitude
set ::margin_share 0.0025

# Cycles of a run and of its averaging window, by clock amplitude
#   At 200 mV and below the pump carries picoamperes at ss_cold and its nodes move slowly.
proc run_counts {vdd} {
    if {$vdd >= 0.3} { return {cycles 200 window 50} }
    return {cycles 400 window 100}
}

# Name a node of the pump as the netlist does: flat extracted nets join with '_'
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
#   The hierarchical netlist holds the stage's subcircuit beside the pump's.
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

# Read the recorded levels: a netlist digest line and one line per condition
#   level CORNER DRIVE VDD VHOLD NODE VALUE ...
proc read_warm {path} {
    if {![file readable $path]} { error "held: cannot read the recorded levels $path" }
    set fh [open $path r]
    set warm [dict create levels {} ro {}]
    set number 0
    while {[gets $fh line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set where "held: $path line $number"
        switch -- [lindex $line 0] {
            netlist {
                if {[llength $line] != 2} { error "$where is not 'netlist DIGEST'" }
                dict set warm netlist [lindex $line 1]
            }
            level {
                if {[llength $line] != 5 + 2 * [llength $::inner_nodes]} {
                    error "$where does not give every inner node once"
                }
                lassign $line - corner drive vdd vhold
                set levels [lrange $line 5 end]
                if {[lsort [dict keys $levels]] ne [lsort $::inner_nodes]} {
                    error "$where does not give every inner node once"
                }
                foreach value [concat $drive $vdd $vhold [dict values $levels]] {
                    if {![string is double -strict $value]} { error "$where has a value that is not a number" }
                }
                dict set warm levels [condition_key $corner $drive $vdd $vhold] $levels
            }
            ro {
                if {[llength $line] != 4} { error "$where is not 'ro CORNER VLOW VHIGH'" }
                lassign $line - corner low high
                foreach value [list $low $high] {
                    if {![string is double -strict $value]} { error "$where has a value that is not a number" }
                }
                if {$low >= $high} { error "$where gives a low point that is not below the high one" }
                dict set warm ro $corner [list $low $high]
            }
            default { error "$where starts with an unknown word '[lindex $line 0]'" }
        }
    }
    close $fh
    if {![dict exists $warm netlist]} { error "held: $path names no netlist digest" }
    return $warm
}

# Key of one held condition, with the numbers in one spelling
proc condition_key {corner drive vdd vhold} {
    format "%s %d %.4f %.4f" $corner [expr {int(round($drive))}] $vdd $vhold
}

# Look up the recorded levels of one condition
proc warm_levels {warm corner drive vdd vhold} {
    set key [condition_key $corner $drive $vdd $vhold]
    if {![dict exists $warm levels $key]} {
        error "held: no levels are recorded for $corner, drive $drive, vdd $vdd V, VPP $vhold V (run 'make warm')"
    }
    dict get $warm levels $key
}

# Digest of a pump netlist, blind to comment lines
proc netlist_digest {path} {
    package require md5
    set kept {}
    foreach line [split [slurp $path] \n] {
        if {[string index $line 0] eq "*"} { continue }
        lappend kept $line
    }
    string tolower [md5::md5 -hex [join $kept \n]]
}

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Write the .ic lines of a start: VPP at its held level, and each inner level less the margin
proc start_lines {levels margin vhold flat} {
    set lines [list [format ".ic v(vpp)=%.6f" $vhold]]
    foreach node $::inner_nodes {
        set level [expr {[dict get $levels $node] - $margin}]
        lappend lines [format ".ic v(%s)=%.9f" [net_name $node $flat] $level]
    }
    join $lines \n
}

# Assemble a run deck: the kit header, the netlist, parameters and a bench body
#   Files included from the project are inlined, and node names are mapped to the flat
#   netlist, as signoff does for a plain deck.
proc assemble_deck {body_path header netlist parameters flat} {
    set body [split [slurp $body_path] \n]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    dict for {name value} $parameters {
        lappend lines ".param $name = $value"
    }
    lappend lines {*}[inline_includes [lrange $body 1 end] [file dirname [file normalize $body_path]]]
    set text [join $lines \n]

    # Hold the netlist's pump, and print its inner nodes
    regsub -line {^xdut clk clkb vpp 0 \S+$} $text "xdut clk clkb vpp 0 $::pump" text
    set nets [lmap node $::inner_nodes { string cat xdut. $node }]
    regsub -line {^foreach node xdut\..*$} $text "foreach node [join $nets]" text
    if {$flat} {
        regsub -all {xdut\.xs([1-6])\.([ab])} $text {xdut.xs\1_\2} text
    }
    return $text
}

# Inline the project's included files, and theirs in turn
#   An include of $ROOT/path is read from the project's root, and a plain relative include
#   from the folder of the file that holds it, as ngspice itself would.
proc inline_includes {lines folder} {
    set result {}
    foreach line $lines {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> path]} {
            set path [file join $::root $path]
        } elseif {[regexp {^\.include ([^/$\s]\S*)$} $line -> path] && [file extension $path] eq ".spice"
                  && [file exists [file join $folder $path]]} {
            set path [file join $folder $path]
        } else {
            lappend result $line
            continue
        }
        set included [split [string trimright [slurp $path] \n] \n]
        lappend result {*}[inline_includes $included [file dirname $path]]
    }
    return $result
}

# Run ngspice on a deck in a folder and return its output
proc run_spice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck'" > $log 2>@1} message]} {
        error "held: ngspice failed on $dir/$deck: $message"
    }
    set text [slurp $log]
    if {[regexp -line {^.*(Error|ERROR|error:).*$} $text line]} {
        error "held: ngspice reported an error on $dir/$deck: $line"
    }
    return $text
}

# Read a held run's printout: the delivered current, then each node's name followed by its
#   levels at both ends of the window
proc parse_held {text} {
    set result [dict create nodes {}]
    set net ""
    set ends {}
    foreach line [split $text \n] {
        if {[regexp {^delivered = (\S*)$} $line -> value]} {
            if {![string is double -strict $value]} { error "held: the delivered current is not a number: '$value'" }
            dict set result delivered $value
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
    if {![dict exists $result delivered]} { error "held: the run printed no delivered current" }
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

# Read a parameter that signoff sets for the run
proc signoff_value {name {default ""}} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} { return $::env($key) }
    if {$default ne ""} { return $default }
    error "held: $key is not set"
}

# Write a ladder start as levels, at the start of a cycle (the nodes on CLK low, those on
#   CLKB high)
#   xc_pump, as pump.spice starts it: stage k's output at k vhold/6, the branch whose clock
#   starts high at its stage output and the other a full swing below it.
#   sd_pump, as the Dickson study starts it: all seven diodes carry the same forward drop,
#   (6 vdd - vhold)/7, and node k sits at its low level (k-1) vdd - k drop, or a swing above it
#   on a high clock.
proc ladder_levels {vhold vdd} {
    set levels [dict create]
    if {$::pump eq "sd_pump"} {
        set drop [expr {(6 * $vdd - $vhold) / 7.0}]
        for {set k 1} {$k <= 6} {incr k} {
            set low [expr {($k - 1) * $vdd - $k * $drop}]
            dict set levels n$k [expr {$k % 2 ? $low : $low + $vdd}]
        }
        return $levels
    }
    for {set k 1} {$k <= 6} {incr k} {
        set level [expr {$k * $vhold / 6.0}]
        if {$k < 6} { dict set levels n$k $level }
        set low [expr {$level - $vdd}]
        dict set levels xs$k.a [expr {$k % 2 ? $low : $level}]
        dict set levels xs$k.b [expr {$k % 2 ? $level : $low}]
    }
    return $levels
}

# Run a bench deck from given levels, less a margin, and return its printout
proc run_from_levels {dir name body levels margin vhold parameters header netlist flat} {
    file mkdir $dir
    set fh [open [file join $dir $name.start.spice] w]
    puts $fh [start_lines $levels $margin $vhold $flat]
    close $fh
    set deck [assemble_deck [file join $::bench_dir $body] $header $netlist $parameters $flat]
    set fh [open [file join $dir $name.sp] w]
    puts $fh [string map [list ".include start.spice" ".include $name.start.spice"] $deck]
    close $fh
    run_spice $dir $name.sp
}

# Run the held deck once from given levels, less a margin, and read its printout
proc held_once {dir name levels margin vdd vhold drive counts header netlist flat} {
    set parameters [dict create vdd $vdd vstart $vhold drive $drive {*}$counts]
    parse_held [run_from_levels $dir $name held.sp $levels $margin $vhold $parameters $header $netlist $flat]
}

# Run one held condition from its recorded levels and judge it
proc held_run {dir name warm corner drive vdd vhold iload header netlist flat} {
    set levels [warm_levels $warm $corner $drive $vdd $vhold]
    set counts [run_counts $vdd]
    set margin [expr {$::margin_share * $vdd}]
    set result [held_once $dir $name $levels $margin $vdd $vhold $drive $counts $header $netlist $flat]
    set verdict [judge_held $result $iload [dict get $counts window] 1e-6]
    dict merge $result $verdict [dict create margin $margin]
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

# Say why a judged held run is not settled, or nothing
proc unsettled_reason {run} {
    if {![llength [dict get $run falling]]} { return "" }
    format "inner nodes still falling over the window: %s (the greatest fall is %.3g uV, the limit %.3g uV)" \
        [join [dict get $run falling] {, }] [expr {1e6 * [dict get $run worst]}] \
        [expr {1e6 * [dict get $run limit]}]
}

# Output resistance from two held points on either side of the load current
proc ro_from_points {vlow ilow vhigh ihigh iload} {
    if {!($ilow > $iload && $ihigh < $iload)} {
        error [format "held: the points at %.4f V and %.4f V deliver %.4g nA and %.4g nA, which do not lie on either side of %.4g nA" \
            $vlow $vhigh [expr {1e9 * $ilow}] [expr {1e9 * $ihigh}] [expr {1e9 * $iload}]]
    }
    expr {($vhigh - $vlow) / ($ilow - $ihigh)}
}

# Run the two recorded held points about the load current of 100 nA and print the output
#   resistance between them, the held level that delivers the load, and whether both points
#   were settled and on either side of the load
#   A failure is printed as ro_valid = 0 with its reason on the error stream, and leaves the
#   other figures of the bench standing, so that a planted fault is judged by them and not by a
#   crash.
proc print_ro_points {warm dir corner vdd header netlist flat} {
    if {[catch {
        if {![dict exists $warm ro $corner]} { error "held: no output resistance points are recorded for $corner" }
        lassign [dict get $warm ro $corner] vlow vhigh
        set low [held_run $dir ro_low $warm $corner 0 $vdd $vlow 1e-7 $header $netlist $flat]
        set high [held_run $dir ro_high $warm $corner 0 $vdd $vhigh 1e-7 $header $netlist $flat]
        print_held ro_low_ $low
        print_held ro_high_ $high
        foreach run [list $low $high] {
            set reason [unsettled_reason $run]
            if {$reason ne ""} { error "held: an output resistance point: $reason" }
        }
        set ilow [dict get $low delivered]
        set ro [ro_from_points $vlow $ilow $vhigh [dict get $high delivered] 1e-7]
        puts [format "ro_mohm = %.6g" [expr {$ro / 1e6}]]
        puts [format "vpp_100na = %.6g" [expr {$vlow + $ro * ($ilow - 1e-7)}]]
    } message]} {
        puts stderr $message
        puts "ro_valid = 0"
    } else {
        puts "ro_valid = 1"
    }
}

# Warm one condition: rounds of long held runs, each from the last one's end levels
#   Converged once the change of the last round, carried on at the ratio of the last two
#   rounds, leaves less than a fifth of the start margin to go. Where one slow mode leads
#   (a ratio of 0.3 to 0.99), every node is carried on along its last change by nine tenths
#   of that remainder, and the rounds go on from there. After 30 rounds the last levels are
#   kept with the estimate of what is left, and the held run that starts from them judges
#   whether its nodes still fall.
proc warm_condition {dir name levels vdd vhold drive header netlist flat} {
    set cycles [expr {$vdd >= 0.3 ? 1000 : 2000}]
    set counts [dict create cycles $cycles window [expr {$cycles / 2}]]
    set tolerance [expr {0.2 * $::margin_share * $vdd}]
    set previous ""
    set left ""
    for {set round 1} {$round <= 30} {incr round} {
        set result [held_once $dir $name.$round $levels 0 $vdd $vhold $drive $counts $header $netlist $flat]
        set next [dict create]
        set steps [dict create]
        set change 0.0
        foreach node $::inner_nodes {
            set to [lindex [dict get $result nodes $node] 1]
            dict set next $node $to
            dict set steps $node [expr {$to - [dict get $levels $node]}]
            set change [expr {max($change, abs($to - [dict get $levels $node]))}]
        }
        set levels $next
        set ratio [expr {$previous eq "" || $previous == 0 ? "" : $change / $previous}]
        set left [expr {$ratio eq "" || $ratio >= 1 ? "" : $change * $ratio / (1 - $ratio)}]
        puts stderr [format "warm %s round %d: delivered %.4g nA, greatest change %.3g uV, about %s uV left" \
            $name $round [expr {1e9 * [dict get $result delivered]}] [expr {1e6 * $change}] \
            [expr {$left eq "" ? "an unknown" : [format %.3g [expr {1e6 * $left}]]}]]
        if {$left ne "" && $left < $tolerance} {
            return [dict create levels $levels delivered [dict get $result delivered] left $left converged 1]
        }
        set previous $change
        if {$ratio ne "" && $ratio > 0.3 && $ratio < 0.99} {
            set carry [expr {0.9 * $ratio / (1 - $ratio)}]
            dict for {node step} $steps {
                dict set levels $node [expr {[dict get $levels $node] + $carry * $step}]
            }
            set previous ""
            puts stderr [format "warm %s: carried every node on by %.2f of its last change" $name $carry]
        }
    }
    puts stderr "warm $name: not converged after 30 rounds"
    dict create levels $levels delivered [dict get $result delivered] left $left converged 0
}

# Write a recorded level line
proc level_line {corner drive vdd vhold levels} {
    set line [list level $corner [expr {int(round($drive))}] $vdd $vhold]
    foreach node $::inner_nodes {
        lappend line $node [format %.9f [dict get $levels $node]]
    }
    return $line
}

# Find the held level that delivers the load current
#   Steps of 0.2 V find a bracket, and false position with the Illinois halving closes it.
proc find_load_point {dir levels vdd vhold drive iload header netlist flat} {
    set v $vhold
    set above {}
    set below {}
    set kept ""
    for {set step 1} {$step <= 10} {incr step} {
        set warmed [warm_condition $dir search$step $levels $vdd $v $drive $header $netlist $flat]
        set i [dict get $warmed delivered]
        puts stderr [format "load point search: %.4f V delivers %.4g nA" $v [expr {1e9 * $i}]]
        if {abs($i - $iload) < 0.02 * $iload} {
            return [dict create vpp $v levels [dict get $warmed levels]]
        }
        if {$i > $iload} {
            if {$kept eq "above" && $below ne ""} { lset below 1 [expr {$iload + ([lindex $below 1] - $iload) / 2.0}] }
            set above [list $v $i]
            set kept above
        } else {
            if {$kept eq "below" && $above ne ""} { lset above 1 [expr {$iload + ([lindex $above 1] - $iload) / 2.0}] }
            set below [list $v $i]
            set kept below
        }
        if {$above eq ""} {
            set next [expr {$v - 0.2}]
        } elseif {$below eq ""} {
            set next [expr {$v + 0.2}]
        } else {
            lassign $above va ia
            lassign $below vb ib
            set next [expr {$va + ($ia - $iload) * ($vb - $va) / ($ia - $ib)}]
        }
        set levels [scaled_levels [dict get $warmed levels] $v $next]
        set v $next
    }
    error "held: no held level within 2% of the load current was found in 10 steps"
}

# Move levels to a new held level
#   xc_pump: every node in proportion. sd_pump: node k by k/7 of the move, as the equal-drop
#   ladder moves, which also holds where the held level is 0 V or below.
proc scaled_levels {levels from to} {
    set scaled [dict create]
    dict for {node level} $levels {
        if {$::pump eq "sd_pump"} {
            set k [string range $node 1 end]
            dict set scaled $node [expr {$level + $k * ($to - $from) / 7.0}]
        } else {
            dict set scaled $node [expr {$level * $to / $from}]
        }
    }
    return $scaled
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[catch {
        set dir [signoff_value dir]
        set header [signoff_value header]
        set netlist [signoff_value netlist]
        set corner [signoff_value corner]
        set vdd [signoff_value vdd]
        set drive [signoff_value drive 0]
        lassign [netlist_pump [slurp $netlist]] cell flat
        use_pump $cell
        set warm_path [file join $::root netlist $cell.warm]
        switch -- $mode {
            held {
                set warm [read_warm $warm_path]
                set run [held_run $dir held $warm $corner $drive $vdd [signoff_value vstart] \
                    [signoff_value iload 0] $header $netlist $flat]
                print_held "" $run
                set reason [unsettled_reason $run]
                if {$reason ne ""} { error "held: $reason" }
            }
            points {
                print_ro_points [read_warm $warm_path] $dir $corner $vdd $header $netlist $flat
            }
            load - open - sine {
                if {$cell ne "xc_pump"} { error "held: the $mode mode holds xc_pump only" }
                set drive [expr {$mode eq "sine" ? 1 : 0}]
                set vstart [signoff_value vstart]
                set iload [signoff_value iload 1e-7]
                set parameters [dict create vdd $vdd vstart $vstart]
                if {$mode ne "open"} { dict set parameters iload $iload }
                set warm [read_warm $warm_path]
                set levels [warm_levels $warm $corner $drive $vdd $vstart]
                set text [run_from_levels $dir $mode $mode.sp $levels [expr {$::margin_share * $vdd}] \
                    $vstart $parameters $header $netlist $flat]
                foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
                    puts "$name = $value"
                }

                # Take the output resistance at the load current on the nominal pump only
                #   A run with ro = 0, such as a crossing with no recorded points, leaves it out.
                if {$mode eq "load" && [signoff_value seed none] eq "none" && [signoff_value ro 1]} {
                    print_ro_points $warm $dir $corner $vdd $header $netlist $flat
                }
            }
            warm {
                set vhold [signoff_value vstart]
                set levels [ladder_levels $vhold $vdd]
                set lines {}
                if {[signoff_value ro 0]} {
                    set iload [signoff_value iload 1e-7]
                    set point [find_load_point $dir $levels $vdd $vhold $drive $iload $header $netlist $flat]
                    set v100 [dict get $point vpp]
                    set vlow [format %.4f [expr {$v100 - 0.05}]]
                    set vhigh [format %.4f [expr {$v100 + 0.05}]]
                    foreach v [list $vlow $vhigh] name {low high} {
                        set start [scaled_levels [dict get $point levels] $v100 $v]
                        set warmed [warm_condition $dir $name $start $vdd $v $drive $header $netlist $flat]
                        lappend lines [level_line $corner $drive $vdd $v [dict get $warmed levels]]
                        puts [format "${name}_delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
                    }
                    lappend lines [list ro $corner $vlow $vhigh]
                    puts [format "v100 = %.6g" $v100]
                } else {
                    set warmed [warm_condition $dir warm $levels $vdd $vhold $drive $header $netlist $flat]
                    if {![dict get $warmed converged]} {
                        lappend lines [format "# %s, drive %d, vdd %s V, VPP %s V: not converged after 30 rounds, about %s uV left" \
                            $corner [expr {int(round($drive))}] $vdd $vhold \
                            [expr {[dict get $warmed left] eq "" ? "an unknown" : [format %.3g [expr {1e6 * [dict get $warmed left]}]]}]]
                    }
                    lappend lines [level_line $corner $drive $vdd $vhold [dict get $warmed levels]]
                    puts [format "delivered_na = %.6g" [expr {1e9 * [dict get $warmed delivered]}]]
                }
                set fh [open [file join $dir warm.txt] w]
                puts $fh [join $lines \n]
                close $fh
            }
            default { error "held: unknown mode '$mode' (held, points, load, open, sine or warm)" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

#!/usr/bin/env tclsh
# Device stress of the VPP monitor

source [file join [file dirname [file normalize [info script]]] deck.tcl]

# Ratings of the kit's devices, the greatest voltage across any two terminals
#   A g5v0d10v5 device is taken at its gate rating of 5.0 V, the g5v0 of the kit's name, for
#   every pair, although its drain may take 10.5 V (d10v5). The 5 V native is taken at the 5.0 V
#   of its name, and the 1.8 V devices may see 1.95 V.
set ::ratings {
    {_g5v0d10v5$} 5.0
    {_05v0_nvt$} 5.0
    {_01v8(_lvt|_hvt)?$} 1.95
}

# Terminal names of a MOS device, in the order of its instance line
set ::mos_terminals {d g s b}

# Give the rating of a kit device by its model name
proc device_rating {model} {
    foreach {pattern rating} $::ratings {
        if {[regexp $pattern $model]} { return $rating }
    }
    error "stress: no rating is known for the model $model"
}

# Read the devices of the monitor's subcircuit: name, model and terminal nodes, in order
#   Continuation lines are joined. A subcircuit instance inside the monitor fails, because
#   the bench reads flat netlists only.
proc monitor_devices {text {cell vpp_monitor}} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} { continue }
        if {[lindex $words 0] eq ".ends"} { break }

        # Skip the wiring capacitors and resistors of an extracted netlist
        #   They carry no rating, and a kit capacitor or resistor would be an x instance.
        if {[string index [lindex $words 0] 0] in {c r}} { continue }
        if {[string index [lindex $words 0] 0] ni {x m}} {
            error "stress: $cell holds an element that is no kit device: $line"
        }
        set plain {}
        foreach word $words {
            if {[string first = $word] >= 0} { break }
            lappend plain $word
        }
        set model [lindex $plain end]
        if {![regexp {^sky130_fd_pr__\w+$} $model]} {
            error "stress: $cell holds an instance of $model, and the bench reads flat netlists only"
        }
        dict set devices [lindex $plain 0] [dict create model $model nodes [lrange $plain 1 end-1]]
    }
    if {!$inside} { error "stress: the netlist holds no .subckt $cell" }
    if {![dict size $devices]} { error "stress: $cell holds no device" }
    dict create ports $ports devices $devices
}

# Name each terminal pair of a device: dg, ds and so on for a MOS, 12, 13 and so on otherwise
proc terminal_pairs {count} {
    set names [expr {$count == 4 ? $::mos_terminals : [lrange {1 2 3 4 5 6 7 8 9} 0 $count-1]}]
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lappend pairs "[lindex $names $i][lindex $names $j]" $i $j
        }
    }
    return $pairs
}

# Write a node of the monitor as ngspice reads it in the bench: ports by the bench's nodes
proc node_vector {node ports outer instance} {
    set index [lsearch -exact $ports $node]
    if {$index >= 0} { set node [lindex $outer $index] } else { set node $instance.$node }
    if {$node eq "0"} { return "0*time" }
    return "v($node)"
}

# Write the control lines that print every device's greatest voltage of each terminal pair
proc stress_lines {monitor outer {instance xmonitor}} {
    set lines {}
    set number 0
    dict for {name device} [dict get $monitor devices] {
        set nodes [dict get $device nodes]
        set fields {}
        foreach {pair i j} [terminal_pairs [llength $nodes]] {
            incr number
            set from [node_vector [lindex $nodes $i] [dict get $monitor ports] $outer $instance]
            set to [node_vector [lindex $nodes $j] [dict get $monitor ports] $outer $instance]
            lappend lines "let stress_$number = vecmax(abs($from - $to))"
            lappend fields "$pair=\$&stress_$number"
        }
        lappend lines "echo \"stress $name [join $fields]\""
    }
    return $lines
}

# Read the printed stress lines: device name to a dict of pair and volts
#   Every line that begins with 'stress' must be whole, and a device printed twice fails.
proc read_stress {text} {
    set printed [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^stress\M} $line]} { continue }
        if {![regexp {^stress (\S+)((?: [a-z0-9]{2}=\S+)+)$} $line -> name fields]} {
            error "stress: garbled line: $line"
        }
        set name [string tolower $name]
        if {[dict exists $printed $name]} { error "stress: $name is printed twice" }
        set pairs [dict create]
        foreach field $fields {
            lassign [split $field =] pair volts
            if {![string is double -strict $volts] || $volts < 0} {
                error "stress: garbled value '$volts' in line: $line"
            }
            dict set pairs $pair $volts
        }
        dict set printed $name $pairs
    }
    return $printed
}

# Pick the greatest of a list of numbers
proc greatest {values} {
    if {![llength $values]} { error "stress: nothing to pick the greatest of" }
    set most [lindex $values 0]
    foreach value $values {
        if {$value > $most} { set most $value }
    }
    return $most
}

# Judge every device of the netlist against its printout and rating
#   Returns each device's model, greatest voltage, rating and margin. A device missing from the
#   printout, one printed that is not in the netlist, or a missing pair fails.
proc stress_margins {monitor printed} {
    set devices [dict get $monitor devices]
    foreach name [dict keys $printed] {
        if {![dict exists $devices $name]} { error "stress: $name is printed but is not in the netlist" }
    }
    set result [dict create]
    dict for {name device} $devices {
        if {![dict exists $printed $name]} { error "stress: $name is missing from the printout" }
        set pairs [dict get $printed $name]
        foreach {pair i j} [terminal_pairs [llength [dict get $device nodes]]] {
            if {![dict exists $pairs $pair]} { error "stress: $name has no value for the pair $pair" }
        }
        set most [greatest [dict values $pairs]]
        set rating [device_rating [dict get $device model]]
        dict set result $name [dict create model [dict get $device model] greatest $most \
            rating $rating margin [expr {$rating - $most}]]
    }
    return $result
}

# Fail when any device is past its rating, and give the least margin otherwise
proc check_stress {monitor printed} {
    set margins [stress_margins $monitor $printed]
    set past {}
    dict for {name judged} $margins {
        if {[dict get $judged margin] < 0} {
            lappend past [format "%s at %.4f V against %.2f V" $name [dict get $judged greatest] [dict get $judged rating]]
        }
    }
    if {[llength $past]} { error "stress: past its rating: [join $past {, }]" }
    set least {}
    dict for {name judged} $margins { lappend least [expr {-[dict get $judged margin]}] }
    expr {-[greatest $least]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set dir [signoff_value dir]
        set header [signoff_value header]
        set netlist [signoff_value netlist]
        set corner [signoff_value corner]

        puts stderr "stress: reading the monitor from $netlist"
        set monitor [monitor_devices [slurp $netlist]]
        puts stderr "stress: [dict size [dict get $monitor devices]] devices"

        if {![regexp -line {^xmonitor (.*) vpp_monitor$} [slurp [file join $::bench_dir stress.sp]] -> outer]} {
            error "stress: bench/stress.sp has no line 'xmonitor ... vpp_monitor'"
        }
        set deck [assemble_deck [file join $::bench_dir stress.sp] $header $netlist {} 0]
        set deck [insert_control $deck [stress_lines $monitor [split $outer]]]

        puts stderr "stress: running ngspice at $corner"
        set text [run_spice $dir stress $deck]

        set printed [read_stress $text]
        set margins [stress_margins $monitor $printed]
        set most {}
        dict for {name judged} $margins {
            puts [format "stress %-14s %-32s %.4f V of %.2f V" $name [dict get $judged model] \
                [dict get $judged greatest] [dict get $judged rating]]
            lappend most [dict get $judged greatest]
        }
        puts "greatest_v = [greatest $most]"
        set margin [check_stress $monitor $printed]
        puts "margin_v = $margin"
        puts stderr "stress: every device within its rating, least margin $margin V"
    } message]} {
        puts stderr [expr {[string match "stress: *" $message] ? $message : "stress: $message"}]
        exit 1
    }
}

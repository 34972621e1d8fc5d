# Switch cell tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch switch]

lassign [run_magic layout/xc_switch.tcl MAG_OUT $dir] status output
if {$status} { error $output }

test switch-ring-list {the generator records its two rings} -body {
    set rings {}
    foreach line [split [slurp [file join $dir xc_switch.rings]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend rings [lrange $line 0 2]
    }
    set rings
} -result {{xc_switch_nwell ntap out} {xc_switch_sub ptap vss}}

# Sum the schematic's widths per switch: model, drain, gate, source
proc switch_widths {path} {
    set widths [dict create]
    foreach line [split [slurp $path] \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)} \
                $line -> d g s b model w l]} { continue }
        dict incr widths "$model $d $g $s $b l=$l" [expr {int(round($w * 1000))}]
    }
    return [lsort -stride 2 -index 0 $widths]
}

test switch-schematic {the schematic holds M1 to M4 at their drawn sizes} -body {
    switch_widths netlist/xc_switch.spice
} -result [list \
    "nfet_01v8_lvt a b in in l=0.35" 80000 \
    "nfet_01v8_lvt b a in in l=0.35" 80000 \
    "pfet_01v8_lvt a b out out l=0.35" 40000 \
    "pfet_01v8_lvt b a out out l=0.35" 40000]

# Write a deck that sets the four terminals of the switch and prints the current into a and b
proc switch_deck {path va vb vin vout} {
    set fh [open $path w]
    puts $fh "switch sense test"
    puts $fh ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $fh ".include [file join $::root netlist xc_switch.spice]"
    puts $fh ".option num_threads=1"
    puts $fh "xdut in out a b 0 xc_switch"
    puts $fh "vin in 0 $vin"
    puts $fh "vout out 0 $vout"
    puts $fh "va a 0 $va"
    puts $fh "vb b 0 $vb"
    puts $fh ".control"
    puts $fh "op"
    puts $fh "echo ia = \$&i(va)"
    puts $fh "echo ib = \$&i(vb)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

test switch-sense {a high b turns on M1 only, so a discharges into in} -body {
    set deck [file join $dir sense.sp]
    switch_deck $deck 0.1 0.4 0.0 0.4
    lassign [run_ngspice $deck] status output
    if {$status} { error $output }
    set ia [figure $output ia]
    set ib [figure $output ib]
    # Current into a's source is negative when a delivers into the switch
    list [expr {$ia < -1e-9}] [expr {abs($ia) > 100 * abs($ib)}]
} -result {1 1}

# Run the schematic writer on a sizes file and return its exit status and output
proc write_switch {sizes out} {
    set status [catch {exec [info nameofexecutable] netlist/switch.tcl $sizes $out 2>@1} output]
    return [list $status $output]
}

# Write a sizes file from the committed one with one line changed or dropped
proc sizes_variant {name from to} {
    set path [file join $::dir $name]
    set text [regsub -line $from [slurp layout/xc_switch_sizes.tcl] $to]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test switch-netlist-generated {the committed schematic is what its writer types out from the committed sizes} -body {
    set out [file join $dir xc_switch.spice]
    lassign [write_switch layout/xc_switch_sizes.tcl $out] status output
    if {$status} { error $output }
    expr {[slurp netlist/xc_switch.spice] eq [slurp $out]}
} -result 1

test switch-netlist-generated-13m56 {the 13.56 MHz pump's committed switch schematic is what its writer types out from its sizes} -body {
    set out [file join $dir xc_switch_13m56.spice]
    lassign [write_switch layout/xc_switch_13m56_sizes.tcl $out] status output
    if {$status} { error $output }
    list [expr {[slurp netlist/xc_switch_13m56.spice] eq [slurp $out]}] \
        [regexp -line {^\.subckt xc_switch_13m56 in out a b vss$} [slurp $out]]
} -result {1 1}

test switch-netlist-unnamed {the writer refuses a sizes file whose name gives no cell} -body {
    set out [file join $dir unnamed.spice]
    lassign [write_switch [sizes_variant sizes.tcl {^set nf_p 4$} {set nf_p 4}] $out] status output
    list $status [string match "*are not named NAME_sizes.tcl*" $output] [file exists $out]
} -result {1 1 0}

test switch-netlist-odd-fingers {the writer refuses an odd finger count, which the cell cannot draw} -body {
    set out [file join $dir odd.spice]
    lassign [write_switch [sizes_variant odd_sizes.tcl {^set nf_p 4$} {set nf_p 3}] $out] status output
    list $status [string match "*nf_p is 3 in*the count must be even*" $output] [file exists $out]
} -result {1 1 0}

test switch-netlist-missing-size {the writer refuses a sizes file that leaves a size out} -body {
    set out [file join $dir missing.spice]
    lassign [write_switch [sizes_variant missing_sizes.tcl {^set gate_l .*$} {}] $out] status output
    list $status [string match "*missing_sizes.tcl' set no gate_l*" $output] [file exists $out]
} -result {1 1 0}

test switch-subckt-trial {a sizing trial gets one instance per finger, an odd count included} -body {
    set child [interp create]
    $child eval [list source netlist/switch.tcl]
    set text [$child eval {switch_subckt 6 3 8 5.5 0.35}]
    interp delete $child
    set counts {}
    foreach device {M1 M2 M3 M4} {
        lappend counts [regexp -all -line "^X${device}_\\d+ " $text]
    }
    list $counts [regexp -all -line {^XM3_\d+ a b out out sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35$} $text]
} -result {{6 6 3 3} 3}

test switch-subckt-bad-width {a sizing trial refuses a width that is not a positive number} -body {
    set child [interp create]
    $child eval [list source netlist/switch.tcl]
    set status [catch {$child eval {switch_subckt 8 4 10 -1 0.35}} message]
    interp delete $child
    list $status $message
} -result {1 {switch.tcl: w_p must be a positive size in microns, not '-1'}}

test switch-fault-headers {every planted fault says first that it is a deliberate test bug} -body {
    set bad {}
    foreach patch [glob tests/faults/*.patch] {
        set first [lindex [split [slurp $patch] \n] 0]
        if {![string match "Deliberate test bug*" $first]} { lappend bad $patch }
    }
    set bad
} -result {}

cleanupTests

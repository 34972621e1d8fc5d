# Pump symbol tests

source [file join [file dirname [info script]] common.tcl]
source [file join $::root xschem check_symbol.tcl]

set dir [scratch symbol]

test symbol-pins {x1 joins its nets in the port order of .subckt xc_pump and names xc_pump} -body {
    puts "symbol.test: netlisting xschem/xc_pump_tb.sch"
    set out [file join $dir committed]
    set problems [check_schematic xschem/xc_pump_tb.sch netlist/xc_pump.spice $out]
    # Compare the instance line directly
    set ports [subckt_ports netlist/xc_pump.spice xc_pump]
    set found [instance_lines [slurp [file join $out xc_pump_tb.spice]] x1]
    if {[llength $found] != 1} { error "the netlist holds [llength $found] lines for x1" }
    set words [lindex $found 0]
    list $problems [expr {[lrange $words 1 end-1] eq $ports}] [lindex $words end]
} -result {{} 1 xc_pump}

test symbol-missing {a schematic without its symbol fails on the instance line} -body {
    puts "symbol.test: netlisting a copy of the schematic without xc_pump.sym"
    set folder [file join $dir missing]
    file mkdir $folder
    file copy xschem/xc_pump_tb.sch $folder
    set problems [check_schematic [file join $folder xc_pump_tb.sch] netlist/xc_pump.spice \
        [file join $folder out]]
    foreach problem $problems { puts "symbol.test: caught: $problem" }
    list [llength [lsearch -all -glob $problems "*instance lines for x1, not one"]] \
        [llength [lsearch -all -glob $problems "*Symbol not found: xc_pump.sym"]]
} -result {1 1}

test symbol-fault-pins-swapped {the check catches clk and vpp swapped in the symbol's pin order} -body {
    puts "symbol.test: applying tests/faults/symbol_pins_swapped.patch to a copy"
    set copy [file join $dir swapped]
    file mkdir [file join $copy netlist]
    file copy xschem [file join $copy xschem]
    file copy netlist/xc_pump.spice [file join $copy netlist]
    puts "symbol.test: [exec patch -p1 -d $copy < tests/faults/symbol_pins_swapped.patch]"
    set problems [check_schematic [file join $copy xschem xc_pump_tb.sch] \
        [file join $copy netlist xc_pump.spice] [file join $copy out]]
    foreach problem $problems { puts "symbol.test: caught: $problem" }
    list [llength $problems] [string match "x1 connects nets *" [lindex $problems 0]]
} -result {1 1}

test symbol-garbled {an empty, cut short or garbled netlist fails the check} -body {
    set ports [subckt_ports netlist/xc_pump.spice xc_pump]
    set good "x1 [join $ports] xc_pump"
    set texts [list \
        "$good\n.end" \
        "x1 [join [lrange $ports 0 1]]\n+ [join [lrange $ports 2 end]] xc_pump\n.end" \
        "" \
        "\x00\x1f%%garbage\n.end" \
        $good \
        "x1 [join $ports]\n.end" \
        "x1 [join $ports] extra xc_pump\n.end" \
        "x1 [join [lreverse $ports]] xc_pump\n.end" \
        "x1 [join $ports] xc_stage\n.end" \
        "$good\n$good\n.end" \
        "* $good\n.end"]
    set failed {}
    foreach text $texts {
        set problems [instance_problems $text x1 $ports xc_pump]
        puts "symbol.test: [string length $text] characters, problems found: [llength $problems]"
        lappend failed [expr {[llength $problems] > 0}]
    }
    set failed
} -result {0 0 1 1 1 1 1 1 1 1 1}

test symbol-no-subckt {a SPICE file without .subckt xc_pump fails the check} -body {
    puts "symbol.test: reading ports from a file without the subcircuit"
    set spice [file join $dir other.spice]
    set fh [open $spice w]
    puts $fh "* other cell\n.subckt xc_stage in out clk clkb vss\n.ends xc_stage"
    close $fh
    check_schematic xschem/xc_pump_tb.sch $spice [file join $dir other]
} -match glob -result {{*holds 0 .subckt xc_pump lines, not one}}

test symbol-no-xschem {a missing xschem fails the check} -body {
    puts "symbol.test: netlisting with an empty PATH"
    set path_save $::env(PATH)
    set ::env(PATH) [file join $dir nopath]
    set status [catch {check_schematic xschem/xc_pump_tb.sch netlist/xc_pump.spice \
        [file join $dir nopath]} problems]
    set ::env(PATH) $path_save
    foreach problem $problems { puts "symbol.test: caught: $problem" }
    list $status [string match "xschem did not run to its end: *" [lindex $problems 0]]
} -result {0 1}

cleanupTests

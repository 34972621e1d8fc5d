#!/usr/bin/env tclsh
# Pump symbol check

# Read a subcircuit's ports
proc subckt_ports {path name} {
    if {![file readable $path]} { error "check_symbol.tcl: cannot read $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "check_symbol.tcl: $path holds [llength $found] .subckt $name lines, not one"
    }
    # Refuse empty or parameter ports
    set ports [lindex $found 0]
    if {[llength $ports] == 0} { error "check_symbol.tcl: .subckt $name in $path has no ports" }
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "check_symbol.tcl: .subckt $name in $path has a parameter among its ports: $port"
        }
    }
    return $ports
}

# Join SPICE continuation lines
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Find an instance's lines
#   Each line found is returned as its list of words.
proc instance_lines {text instance} {
    set found {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} { lappend found $words }
    }
    return $found
}

# Check one instance line
#   Returns the problems found; an empty list means the line matches.
proc instance_problems {text instance ports subckt} {
    set problems {}
    # Require the closing .end
    set last {}
    foreach line [spice_lines $text] {
        if {[string trim $line] ne ""} { set last [string trim $line] }
    }
    if {[string tolower $last] ne ".end"} {
        lappend problems "the netlist does not end with .end"
    }
    # Require exactly one line
    set found [instance_lines $text $instance]
    if {[llength $found] != 1} {
        lappend problems "the netlist holds [llength $found] instance lines for $instance, not one"
        return $problems
    }
    # Compare the nets and the name
    set words [lindex $found 0]
    puts "check_symbol.tcl: instance line: [join $words]"
    set nets [lrange $words 1 end-1]
    if {$nets ne $ports} {
        lappend problems "$instance connects nets {$nets} where $subckt has ports {$ports}"
    }
    if {[lindex $words end] ne $subckt} {
        lappend problems "$instance ends with '[lindex $words end]', not the subcircuit name $subckt"
    }
    return $problems
}

# Netlist a schematic headless
#   The symbols are looked up in the schematic's own folder, then in xschem's devices
#   library. xschem exits non-zero whenever its rule check reports a net, as it does for
#   the undriven clocks of the test schematic, so only a missing netlist or a killed or
#   absent xschem counts as a failed run.
proc netlist_schematic {schematic outdir name} {
    set schematic [file normalize $schematic]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set netlist [file join $outdir $name]
    file delete -force $netlist
    # Give xschem an empty home
    #   CI runs with an empty HOME, and a user's ~/.xschem must not change the netlist.
    set home [file join $outdir home]
    file delete -force $home
    file mkdir $home
    # Build the command
    set library [file dirname $schematic]
    set setup "set XSCHEM_LIBRARY_PATH [list $library]; append XSCHEM_LIBRARY_PATH :\$XSCHEM_SHAREDIR/xschem_library/devices"
    set command [list xschem -n -s -q -x -r -i --tcl $setup -o $outdir --netlist_filename $name $schematic]
    puts "check_symbol.tcl: netlisting $schematic"
    # Run from the output folder
    #   xschem looks last in its working folder for a symbol it has not found elsewhere.
    set here [pwd]
    set home_save [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) $home
    cd $outdir
    set status [catch {exec {*}$command < /dev/null 2>@1} log options]
    cd $here
    if {$home_save eq ""} { unset ::env(HOME) } else { set ::env(HOME) $home_save }
    # Catch a killed or absent xschem
    set problems {}
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        lappend problems "xschem did not run to its end: [dict get $options -errorcode] $log"
    }
    # Report missing symbols
    set missing {}
    foreach line [split $log \n] {
        if {[string match "*Symbol not found*" $line]} { lappend missing [string trim $line] }
    }
    foreach line [lsort -unique $missing] {
        lappend problems "xschem could not find a symbol: $line"
    }
    # Require a fresh netlist
    if {![file exists $netlist]} {
        lappend problems "xschem wrote no netlist $netlist: $log"
    }
    return [list $netlist $problems]
}

# Check a schematic's pump instance
proc check_schematic {schematic spice outdir {instance x1} {subckt xc_pump}} {
    if {[catch {subckt_ports $spice $subckt} ports]} { return [list $ports] }
    puts "check_symbol.tcl: $subckt has ports $ports"
    if {[catch {netlist_schematic $schematic $outdir [file rootname [file tail $schematic]].spice} result]} {
        return [list "check_symbol.tcl: netlisting failed: $result"]
    }
    lassign $result netlist problems
    if {[file exists $netlist]} {
        set fh [open $netlist r]
        set text [read $fh]
        close $fh
        lappend problems {*}[instance_problems $text $instance $ports $subckt]
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    # Check the committed files
    set problems [check_schematic xschem/xc_pump_tb.sch netlist/xc_pump.spice build/xschem]
    if {[llength $problems] > 0} {
        foreach problem $problems { puts stderr "check_symbol.tcl: FAIL: $problem" }
        exit 1
    }
    puts "check_symbol.tcl: the pins of xschem/xc_pump.sym match .subckt xc_pump"
}

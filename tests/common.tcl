# Shared set-up for the test files

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
cd $::root

# Make a fresh scratch folder for one test file
proc scratch {name} {
    set path [file join $::root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Run Magic in batch mode on a script, from the project root
proc run_magic {script args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env_save [array get ::env]
    foreach {name value} $args { set ::env($name) $value }
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} output]
    array unset ::env
    array set ::env $env_save
    return [list $status $output]
}

# Read a file whole
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Drop the lines of a .mag file that change on every save
proc mag_body {path} {
    set kept {}
    foreach line [split [slurp $path] \n] {
        if {[string match "timestamp *" $line]} { continue }
        lappend kept $line
    }
    return [join $kept \n]
}

# Run ngspice in batch mode on a deck, one thread
proc run_ngspice {deck} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    return [list $status $output]
}

# Pick a printed figure 'name = number' out of a simulator's output
proc figure {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "figure '$name' is not in the output"
    }
    if {![string is double -strict $value]} {
        error "figure '$name' is not a number: $value"
    }
    return $value
}

# Evaluate the .ic levels of a start file for given parameters
#   The file's own .param lines are evaluated in order, then every .ic expression, with each
#   parameter name replaced by its value. Continuation lines are joined.
proc ic_levels {path parameters} {
    set text [string map {"\n+" " "} [slurp $path]]
    set levels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param (\w+) = \{(.*)\}$} $line -> name expression]} {
            dict set parameters $name [spice_value $expression $parameters]
        } elseif {[string match ".ic *" $line]} {
            foreach {- node expression} [regexp -all -inline {v\(([^)]+)\)=\{([^\}]*)\}} $line] {
                dict set levels $node [spice_value $expression $parameters]
            }
        }
    }
    return $levels
}

# Evaluate a SPICE expression of known parameters
proc spice_value {expression parameters} {
    set names [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} \
        [dict keys $parameters]]
    foreach name $names {
        regsub -all "\\m$name\\M" $expression "([dict get $parameters $name])" expression
    }
    expr $expression
}

# Run the held bench's ladder mode on a stand-in netlist and return its printout
#   Settings are SIGNOFF_ names without the prefix, such as vdd, vstart, cycles and window. The
#   header is empty, since a stand-in of capacitors and sources needs no models.
proc held_ladder_run {folder netlist_lines settings} {
    file mkdir $folder
    set netlist [file join $folder stand_in.spice]
    set fh [open $netlist w]
    puts $fh [join $netlist_lines \n]
    close $fh
    set header [file join $folder header.spice]
    set fh [open $header w]
    puts $fh "* no models"
    close $fh
    set env_save [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_CORNER) tt
    dict for {name value} $settings { set ::env(SIGNOFF_[string toupper $name]) $value }
    set status [catch {exec tclsh [file join $::root bench held.tcl] ladder 2>@1} output]
    array unset ::env
    array set ::env $env_save
    if {$status} { error $output }
    return $output
}

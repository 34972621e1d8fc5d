# Run decks of the command benches

set ::bench_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::bench_dir]

# Read a file whole
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Read a parameter that signoff sets for the run
proc signoff_value {name {default ""}} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} { return $::env($key) }
    if {$default ne ""} { return $default }
    error "$key is not set"
}

# Map node names of the hierarchical netlist to the flat extracted one
#   Flat extracted nets join the instance path with '_': xdut.xs1.a becomes xdut.xs1_a.
proc flat_names {text} {
    regsub -all {(xdut\.\w+)\.(\w+)} $text {\1_\2}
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

# Assemble a run deck: the kit header, the netlist, parameters and a bench body
#   Files included from the project are inlined, and node names are mapped to the flat
#   netlist, as signoff does for a plain deck.
proc assemble_deck {body_path header netlist parameters flat} {
    set body [split [slurp $body_path] \n]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    lappend lines {*}[inline_includes [lrange $body 1 end] [file dirname [file normalize $body_path]]]

    # Set the run's parameters after the body, before its .end, as signoff does
    #   ngspice takes the last .param of a name, so these override a default of the body or of
    #   an included file, such as the clock frequency.
    set at [llength $lines]
    for {set k [expr {[llength $lines] - 1}]} {$k >= 0} {incr k -1} {
        if {[string tolower [string trim [lindex $lines $k]]] eq ".end"} { set at $k; break }
    }
    set settings [lmap {name value} $parameters { string cat ".param $name = $value" }]
    set lines [linsert $lines $at {*}$settings]
    set text [join $lines \n]
    if {$flat} { set text [flat_names $text] }
    return $text
}

# Put control lines in front of the first .endc of a deck
proc insert_control {text lines} {
    set deck {}
    set placed 0
    foreach line [split $text \n] {
        if {!$placed && [string trim $line] eq ".endc"} {
            lappend deck {*}$lines
            set placed 1
        }
        lappend deck $line
    }
    if {!$placed} { error "the deck has no .endc line" }
    join $deck \n
}

# Write a deck into a folder, run ngspice on it there and return its output
#   Any line that ngspice prints as an error fails the run, as signoff would.
proc run_spice {dir name text} {
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$name.sp'" > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set output [slurp $log]
    if {[regexp -line {^.*(Error|ERROR|error:).*$} $output line]} {
        error "ngspice reported an error on $deck: $line"
    }
    return $output
}

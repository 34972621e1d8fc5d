# Sign-off configuration reader

set ::config_root [file dirname [file dirname [file normalize [info script]]]]

# Stop with the reader's name in front
proc config_fail {message} {
    return -code error "config: $message"
}

# Read a file whole
proc config_text {path} {
    if {![file readable $path]} { config_fail "cannot read $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Look up a key with a default
proc setting {values key default} {
    if {[dict exists $values $key]} { return [dict get $values $key] }
    return $default
}

# TOML

# Drop a comment that starts outside a string
proc toml_strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$quoted && $char eq "\\"} {
            incr i
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

proc toml_skip_blanks {text positionName} {
    upvar 1 $positionName position
    while {[string is space -strict [string index $text $position]]} { incr position }
}

# Read one value at a position: a string, number, boolean, array or inline table
#   Arrays become Tcl lists and inline tables dicts. A value must close on its own line.
proc toml_item {text positionName where} {
    upvar 1 $positionName position
    toml_skip_blanks $text position
    set char [string index $text $position]
    if {$char eq "\""} {
        set value ""
        incr position
        while {1} {
            set char [string index $text $position]
            incr position
            if {$char eq ""} { config_fail "$where has a string without its closing quote" }
            if {$char eq "\""} { return $value }
            if {$char eq "\\"} {
                set char [string map {n \n t \t} [string index $text $position]]
                incr position
            }
            append value $char
        }
    }
    if {$char eq "\["} {
        incr position
        set items {}
        while {1} {
            toml_skip_blanks $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            lappend items [toml_item $text position $where]
            toml_skip_blanks $text position
            set char [string index $text $position]
            if {$char eq ","} {
                incr position
            } elseif {$char ne "\]"} {
                config_fail "$where has an array that is not closed"
            }
        }
    }
    if {$char eq "\{"} {
        incr position
        set table [dict create]
        while {1} {
            toml_skip_blanks $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=} [string range $text $position end] whole key]} {
                config_fail "$where has an inline table without 'key = value'"
            }
            incr position [string length $whole]
            dict set table $key [toml_item $text position $where]
            toml_skip_blanks $text position
            set char [string index $text $position]
            if {$char eq ","} {
                incr position
            } elseif {$char ne "\}"} {
                config_fail "$where has an inline table that is not closed"
            }
        }
    }
    if {![regexp {^[^,\]\}\s]+} [string range $text $position end] word]} {
        config_fail "$where has no value"
    }
    incr position [string length $word]
    if {$word eq "true"} { return 1 }
    if {$word eq "false"} { return 0 }
    set number [string map {_ {}} $word]
    if {![string is double -strict $number]} { config_fail "$where has a value that is not a number: $word" }
    return $number
}

# Read every table of a TOML file in file order, as pairs of table name and values
#   The keys before the first table are under the name top. Every line is read, whatever its
#   table, so a garbled line anywhere fails.
proc read_toml {path} {
    set entries {}
    set table top
    set values [dict create]
    set number 0
    foreach line [split [config_text $path] \n] {
        incr number
        set line [string trim [toml_strip_comment $line]]
        if {$line eq ""} { continue }
        set where "$path line $number"
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$|^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> single double]} {
                config_fail "$where is not a table heading: $line"
            }
            lappend entries $table $values
            set table [expr {$single ne "" ? $single : $double}]
            set values [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            config_fail "$where is not 'key = value': $line"
        }
        if {[dict exists $values $key]} { config_fail "$where gives $key twice" }
        set position 0
        set value [toml_item $text position $where]
        toml_skip_blanks $text position
        if {$position < [string length $text]} { config_fail "$where has more after its value: $line" }
        dict set values $key $value
    }
    lappend entries $table $values
    return $entries
}

# Configuration

# Read a configuration with the files it includes
#   The included files are read first, so the corners and rows of the locked file lead. Rows of a
#   locked limits file (NAME.limits.toml) are the specification's, every other row is the
#   project's own. Paths are relative to the project's root.
proc read_configuration {path} {
    set configuration [dict create corners [dict create] rows [dict create] benches [dict create] files {}]
    read_configuration_file configuration $path {}
    if {[dict size [dict get $configuration corners]] == 0} { config_fail "$path and its includes hold no \[\[corner\]\]" }
    if {[dict size [dict get $configuration rows]] == 0} { config_fail "$path and its includes hold no \[\[spec\]\]" }
    return $configuration
}

proc read_configuration_file {configurationName path chain} {
    upvar 1 $configurationName configuration
    if {$path in $chain} { config_fail "$path includes itself through [join $chain { and }]" }
    set full [expr {[file pathtype $path] eq "relative" ? [file join $::config_root $path] : $path}]
    if {![file readable $full]} {
        if {[llength $chain]} { config_fail "$path, included by [lindex $chain end], cannot be read" }
        config_fail "cannot read $path"
    }
    set entries [read_toml $full]
    dict lappend configuration files $path
    set kind [expr {[string match *.limits.toml $path] ? "specification" : "own"}]

    # Read the included files first
    foreach {table values} $entries {
        if {$table eq "top" && [dict exists $values include]} {
            foreach included [dict get $values include] {
                read_configuration_file configuration $included [concat $chain [list $path]]
            }
        }
    }

    # Take the corners, benches and rows in file order
    #   Included files add up and none may override another, so a repeated name fails.
    foreach {table values} $entries {
        switch -- $table {
            corner {
                if {![dict exists $values name]} { config_fail "$path has a \[\[corner\]\] without a name" }
                set name [dict get $values name]
                if {[dict exists $configuration corners $name]} { config_fail "$path repeats the corner $name" }
                dict set configuration corners $name $values
            }
            bench {
                if {![dict exists $values name]} { config_fail "$path has a \[\[bench\]\] without a name" }
                set name [dict get $values name]
                if {[dict exists $configuration benches $name]} { config_fail "$path repeats the bench $name" }
                if {!([dict exists $values deck] ^ [dict exists $values command])} {
                    config_fail "$path gives bench $name neither or both of a deck and a command"
                }
                dict set configuration benches $name $values
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $values $key]} { config_fail "$path has a \[\[spec\]\] without its $key" }
                }
                set name [dict get $values name]
                if {[dict exists $configuration rows $name]} { config_fail "$path repeats the row $name" }
                foreach key {min max} {
                    if {[dict exists $values $key] && ![string is double -strict [dict get $values $key]]} {
                        config_fail "$path gives row $name a $key that is not a number"
                    }
                }
                dict set values kind $kind
                dict set values unit [setting $values unit ""]
                dict set values stretch [setting $values stretch 0]
                dict set values samples [setting $values samples 0]
                dict set configuration rows $name $values
            }
        }
    }
}

# Give one corner as the model runs take it: process, res, cap, temp and vdd
#   Passives that a corner leaves out are nominal (nom), as the kit's default.
proc config_corner {configuration name} {
    if {![dict exists $configuration corners $name]} {
        config_fail "the configuration holds no corner '$name' (it holds [join [dict keys [dict get $configuration corners]] {, }])"
    }
    set values [dict get $configuration corners $name]
    set process [setting $values process ""]
    if {$process ni {tt ss ff sf fs}} { config_fail "corner $name has the process '$process', not tt, ss, ff, sf or fs" }
    set corner [dict create process $process]
    foreach key {res cap} {
        set passive [setting $values $key nom]
        if {$passive ni {nom low high}} { config_fail "corner $name has $key '$passive', not low or high" }
        dict set corner $key $passive
    }
    foreach key {temp vdd} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            config_fail "corner $name gives no number for $key"
        }
        dict set corner $key [dict get $values $key]
    }
    return $corner
}

# Give the table of corners in a stated order
#   The order must name every corner of the configuration exactly once.
proc corner_table {configuration order} {
    set held [dict keys [dict get $configuration corners]]
    foreach name $order {
        if {$name ni $held} { config_fail "the order names the corner $name, which the configuration does not hold" }
    }
    foreach name $held {
        if {$name ni $order} { config_fail "the configuration holds the corner $name, which the order leaves out" }
    }
    if {[llength [lsort -unique $order]] != [llength $order]} { config_fail "the order names a corner twice" }
    set table [dict create]
    foreach name $order { dict set table $name [config_corner $configuration $name] }
    return $table
}

# Say whether a row is a size of a cell's layout (CELL.area_um2, width_um or height_um)
proc is_size {row} {
    expr {[lindex [split [dict get $row figure] .] end] in {area_um2 width_um height_um}}
}

# Name the typical corner: process tt with nominal passives
proc typical_corner {configuration} {
    dict for {name corner} [dict get $configuration corners] {
        if {[setting $corner process ""] eq "tt" && [setting $corner res nom] in {nom typ nominal}
            && [setting $corner cap nom] in {nom typ nominal}} {
            return $name
        }
    }
    config_fail "the configuration has no typical corner (process tt, nominal passives)"
}

# List the corners that judge a row
proc row_corners {configuration row} {
    if {[dict exists $row corners]} {
        foreach name [dict get $row corners] {
            if {![dict exists $configuration corners $name]} {
                config_fail "row [dict get $row name] names the corner $name, which the configuration does not hold"
            }
        }
        return [dict get $row corners]
    }
    if {[dict get $row samples] > 0} { return [list [typical_corner $configuration]] }
    return [dict keys [dict get $configuration corners]]
}

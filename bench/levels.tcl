# Recorded levels of the held bench

# Read the recorded levels: a netlist digest line and one line per condition
#   level CORNER DRIVE VDD VHOLD NODE VALUE ...
#   ro CORNER VLOW VHIGH
#   point CORNER VDD KIND VHOLD, the held level that delivers the load (load) or nothing (open)
proc read_warm {path} {
    if {![file readable $path]} { error "held: cannot read the recorded levels $path" }
    set fh [open $path r]
    set warm [dict create levels {} ro {} points {}]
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
            point {
                if {[llength $line] != 5} { error "$where is not 'point CORNER VDD KIND VHOLD'" }
                lassign $line - corner vdd kind vhold
                if {$kind ni {load open}} { error "$where names the point '$kind', not load or open" }
                foreach value [list $vdd $vhold] {
                    if {![string is double -strict $value]} { error "$where has a value that is not a number" }
                }
                dict set warm points [point_key $corner $vdd $kind] $vhold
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

# Key of one recorded point
proc point_key {corner vdd kind} {
    format "%s %.4f %s" $corner $vdd $kind
}

# Look up the held level of a recorded point
proc warm_point {warm corner vdd kind} {
    set key [point_key $corner $vdd $kind]
    if {![dict exists $warm points $key]} {
        error "held: no $kind point is recorded for $corner at vdd $vdd V (run 'make warm-peer')"
    }
    dict get $warm points $key
}

# Look up the recorded levels of one condition
proc warm_levels {warm corner drive vdd vhold} {
    set key [condition_key $corner $drive $vdd $vhold]
    if {![dict exists $warm levels $key]} {
        error "held: no levels are recorded for $corner, drive $drive, vdd $vdd V, VPP $vhold V (run 'make warm')"
    }
    dict get $warm levels $key
}

# Write a recorded level line
proc level_line {corner drive vdd vhold levels} {
    set line [list level $corner [expr {int(round($drive))}] $vdd $vhold]
    foreach node $::inner_nodes {
        lappend line $node [format %.9f [dict get $levels $node]]
    }
    return $line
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

# Start from levels: VPP at its held level, and each inner level less the margin
proc levels_start {levels margin} {
    dict create kind levels levels $levels margin $margin
}

# Start from the pump's ladder at the held level
proc ladder_start {} {
    dict create kind ladder
}

# Write the lines of a start file
proc start_lines {start vhold flat} {
    switch -- [dict get $start kind] {
        levels {
            set lines [list [format ".ic v(vpp)=%.6f" $vhold]]
            foreach node $::inner_nodes {
                set level [expr {[dict get $start levels $node] - [dict get $start margin]}]
                lappend lines [format ".ic v(%s)=%.9f" [net_name $node $flat] $level]
            }
            return [join $lines \n]
        }
        ladder {
            set text ".param top = $vhold\n[ladder_text]"
            return [expr {$flat ? [flat_names $text] : $text}]
        }
    }
    error "held: unknown start '[dict get $start kind]'"
}

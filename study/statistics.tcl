# Statistics of the datasheet

# Note that the datasheet's driver gives these procedures its fail.

source [file join [file dirname [file normalize [info script]]] mc400.tcl]

# Take the margin of a figure against a row's limits, positive when met, empty with no limit
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[llength $margins] == 0} { return "" }
    return [tcl::mathfunc::min {*}$margins]
}

# Pick the value with the least margin
proc worst_value {row values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {[margin $row $value] < [margin $row $worst]} { set worst $value }
    }
    return $worst
}

# Gather each row's figure at every corner it is judged at
#   A Monte Carlo row gives the least, mean and sigma of its samples and the margin of its worst.
proc row_results {configuration values path} {
    set results {}
    dict for {name row} [dict get $configuration rows] {
        set found [setting $values $name {}]
        if {[llength $found] == 0} { fail "$path has no value of row $name" }
        set corners [expr {[is_size $row] ? "layout" : [row_corners $configuration $row]}]
        foreach corner $corners {
            set plain {}
            set samples [dict create]
            foreach entry $found {
                lassign $entry at sample value
                if {$at ne $corner} { continue }
                if {$sample eq ""} {
                    lappend plain $value
                } elseif {[dict exists $samples $sample]} {
                    fail "$path gives sample $sample of row $name at $corner twice"
                } else {
                    dict set samples $sample $value
                }
            }
            set result [dict create row $name corner $corner]
            set wanted [dict get $row samples]
            if {$wanted > 0} {
                if {[llength $plain] > 0} { fail "$path gives row $name at $corner a value outside its samples" }
                if {[dict size $samples] != $wanted} {
                    fail "$path has [dict size $samples] of the $wanted samples of row $name at $corner"
                }
                set figures [margin_statistics [dict values $samples]]
                set greatest [tcl::mathfunc::max {*}[dict values $samples]]
                set worst [expr {[dict exists $row min] ? [dict get $figures least] : $greatest}]
                dict set result figure $worst
                dict set result statistics [dict merge $figures [dict create greatest $greatest]]
            } else {
                if {[dict size $samples] > 0} { fail "$path gives row $name samples, which the row does not ask for" }
                if {[llength $plain] == 0} { fail "$path has no value of row $name at corner $corner" }
                if {[llength $plain] > 1 && [margin $row 0] eq ""} {
                    fail "$path gives row $name, which has no limit, [llength $plain] values at $corner"
                }
                dict set result figure [worst_value $row $plain]
            }
            dict set result margin [margin $row [dict get $result figure]]
            lappend results $result
        }
    }
    return $results
}

# Find the result of a row at a corner
proc result_of {results name corner} {
    foreach result $results {
        if {[dict get $result row] eq $name && [dict get $result corner] eq $corner} { return $result }
    }
    fail "there is no result of row $name at $corner"
}

# Find the greatest level at which a sweep still delivers current, and whether it is the sweep's top
proc greatest_delivering {points} {
    set greatest ""
    set top ""
    foreach point $points {
        lassign $point level current
        if {$top eq "" || $level > $top} { set top $level }
        if {$current > 0 && ($greatest eq "" || $level > $greatest)} { set greatest $level }
    }
    if {$greatest eq ""} { fail "the sweep delivers current at none of its levels" }
    return [list $greatest [expr {$greatest == $top}]]
}

# Pick the greatest of several named figures, with its name
proc greatest_of {figures} {
    set best ""
    dict for {name value} $figures {
        if {$best eq "" || $value > [dict get $figures $best]} { set best $name }
    }
    if {$best eq ""} { fail "there is no figure to take the greatest of" }
    return [list $best [dict get $figures $best]]
}

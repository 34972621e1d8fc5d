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
#   A stretch row that the report names as not measured has no values. Its figure at each corner
#   is then read from that corner's run log, or left empty with the report's reason.
proc row_results {configuration values path {unmeasured {}} {specdir ""}} {
    set results {}
    dict for {name row} [dict get $configuration rows] {
        set found [setting $values $name {}]
        if {[llength $found] == 0 && [dict exists $unmeasured $name] && [dict get $row stretch]} {
            foreach corner [row_corners $configuration $row] {
                set value [run_log_figure $specdir $row $corner]
                set result [dict create row $name corner $corner figure $value margin "" source log]
                if {$value eq ""} {
                    dict set result reason [dict get $unmeasured $name]
                } else {
                    dict set result margin [margin $row $value]
                }
                lappend results $result
            }
            continue
        }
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

# Read the stretch rows that a report names as not measured, with the reason it gives
proc unmeasured_rows {report} {
    set rows [dict create]
    if {![dict exists $report checks spec notes]} { return $rows }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), not measured: (.*)$} $note -> name reason]} {
            regsub {; see \S+$} $reason "" reason
            dict set rows $name $reason
        }
    }
    return $rows
}

# Read a row's figure at one corner from the log of its run
#   The run's folder is the corner's name followed by the row's parameters, as signoff names it.
#   A run that printed no such line gives an empty figure, and one that printed a garbled line fails.
proc run_log_figure {specdir row corner} {
    lassign [split [dict get $row figure] .] bench key
    set wanted [setting $row at {}]
    set folders {}
    foreach dir [glob -nocomplain -type d [file join $specdir $bench *]] {
        set tail [file tail $dir]
        if {$tail ne $corner && [string first ${corner}_ $tail] != 0} { continue }
        set pairs [split [string range $tail [expr {[string length $corner] + 1}] end] _]
        if {$tail eq $corner} { set pairs {} }
        if {[llength $pairs] % 2 || [llength $pairs] / 2 != [dict size $wanted]} { continue }
        set same 1
        foreach {parameter value} $pairs {
            if {![dict exists $wanted $parameter] || ![is_number $value]
                || $value != [dict get $wanted $parameter]} { set same 0 }
        }
        if {$same} { lappend folders $dir }
    }
    if {[llength $folders] != 1} {
        fail "expected one run of row [dict get $row name] at $corner in [file join $specdir $bench], found [llength $folders]"
    }
    set log ""
    foreach name {run.log command.log} {
        if {[file readable [file join [lindex $folders 0] $name]]} { set log [file join [lindex $folders 0] $name] }
    }
    if {$log eq ""} { fail "the run of row [dict get $row name] at $corner in [lindex $folders 0] has no log" }
    set value ""
    foreach line [split [read_text $log] \n] {
        if {[regexp "^$key = (.*)\$" [string trim $line] -> text]} {
            if {![is_number $text]} { fail "$log gives $key as '$text', which is not a number" }
            set value $text
        }
    }
    return $value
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

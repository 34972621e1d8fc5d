#!/usr/bin/env tclsh
# Datasheet of the pump

package require csv
package require json

set ::bench_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::bench_dir]
source [file join $::bench_dir mc400.tcl]
cd $::root

# Name the cell, its layout sizes and the lengths of the runs
set ::cell xc_pump
set ::sizes {area_um2 width_um height_um}
set ::open_cycles 2000
set ::startup_corners {tt ss_cold}

# Stop with the generator's name in front
proc fail {message} {
    return -code error "datasheet.tcl: $message"
}

# Read and write files whole
proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Look up a key with a default
proc setting {values key default} {
    if {[dict exists $values $key]} { return [dict get $values $key] }
    return $default
}

# Say whether a text is one finite number
proc is_number {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {abs(double($text)) < 1e300}} finite]} { return 0 }
    return $finite
}

# TOML reader

# Drop a comment that starts outside a string
proc strip_comment {line} {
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

proc skip_blanks {text positionName} {
    upvar 1 $positionName position
    while {[string is space -strict [string index $text $position]]} { incr position }
}

# Read one value at a position: a string, number, boolean, array or inline table
#   Arrays become Tcl lists and inline tables dicts.
proc toml_item {text positionName where} {
    upvar 1 $positionName position
    skip_blanks $text position
    set char [string index $text $position]
    if {$char eq "\""} {
        set value ""
        incr position
        while {1} {
            set char [string index $text $position]
            incr position
            if {$char eq ""} { fail "$where has a string without its closing quote" }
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
            skip_blanks $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            lappend items [toml_item $text position $where]
            skip_blanks $text position
            set char [string index $text $position]
            if {$char eq ","} {
                incr position
            } elseif {$char ne "\]"} {
                fail "$where has an array that is not closed"
            }
        }
    }
    if {$char eq "\{"} {
        incr position
        set table [dict create]
        while {1} {
            skip_blanks $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=} [string range $text $position end] whole key]} {
                fail "$where has an inline table without 'key = value'"
            }
            incr position [string length $whole]
            dict set table $key [toml_item $text position $where]
            skip_blanks $text position
            set char [string index $text $position]
            if {$char eq ","} {
                incr position
            } elseif {$char ne "\}"} {
                fail "$where has an inline table that is not closed"
            }
        }
    }
    if {![regexp {^[^,\]\}\s]+} [string range $text $position end] word]} {
        fail "$where has no value"
    }
    incr position [string length $word]
    if {$word eq "true"} { return 1 }
    if {$word eq "false"} { return 0 }
    set number [string map {_ {}} $word]
    if {![string is double -strict $number]} { fail "$where has a value that is not a number: $word" }
    return $number
}

# Read the top-level keys and the [[corner]] and [[spec]] entries of a TOML file
#   Other tables follow the implementation and are skipped unread.
proc read_toml {path} {
    set entries {}
    set table top
    set values [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} { continue }
        if {[regexp {^\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?$} $line -> name]} {
            lappend entries $table $values
            set table $name
            set values [dict create]
            continue
        }
        if {$table ni {top corner spec}} { continue }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            fail "$path line $number is not 'key = value': $line"
        }
        set where "$path line $number"
        set position 0
        set value [toml_item $text position $where]
        skip_blanks $text position
        if {$position < [string length $text]} { fail "$where has more after its value: $line" }
        dict set values $key $value
    }
    lappend entries $table $values
    return $entries
}

# Configuration

# Read a configuration with the files it includes
#   Rows of included files are the specification's, rows of the configuration itself its own.
proc read_configuration {path} {
    set configuration [dict create corners [dict create] rows [dict create]]
    read_configuration_file configuration $path own
    if {[dict size [dict get $configuration corners]] == 0} { fail "$path and its includes hold no \[\[corner\]\]" }
    if {[dict size [dict get $configuration rows]] == 0} { fail "$path and its includes hold no \[\[spec\]\]" }
    return $configuration
}

proc read_configuration_file {configurationName path kind} {
    upvar 1 $configurationName configuration
    set entries [read_toml $path]

    # Read the included files first
    foreach {table values} $entries {
        if {$table eq "top" && [dict exists $values include]} {
            foreach included [dict get $values include] {
                read_configuration_file configuration [file join $::root $included] specification
            }
        }
    }

    # Take the corners and rows in file order
    foreach {table values} $entries {
        if {$table eq "corner"} {
            if {![dict exists $values name]} { fail "$path has a \[\[corner\]\] without a name" }
            set name [dict get $values name]
            if {[dict exists $configuration corners $name]} { fail "$path repeats the corner $name" }
            dict set configuration corners $name $values
        } elseif {$table eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $values $key]} { fail "$path has a \[\[spec\]\] without its $key" }
            }
            set name [dict get $values name]
            if {[dict exists $configuration rows $name]} { fail "$path repeats the row $name" }
            foreach key {min max} {
                if {[dict exists $values $key] && ![string is double -strict [dict get $values $key]]} {
                    fail "$path gives row $name a $key that is not a number"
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

# Say whether a row is a size of a cell's layout
proc is_size {row} {
    return [expr {[lindex [split [dict get $row figure] .] end] in $::sizes}]
}

# Name the typical corner: process tt with nominal passives
proc typical_corner {configuration} {
    dict for {name corner} [dict get $configuration corners] {
        if {[setting $corner process ""] eq "tt" && [setting $corner res typ] in {typ nominal}
            && [setting $corner cap typ] in {typ nominal}} {
            return $name
        }
    }
    fail "the configuration has no typical corner (process tt, nominal passives)"
}

# List the corners that judge a row
proc row_corners {configuration row} {
    if {[dict exists $row corners]} {
        foreach name [dict get $row corners] {
            if {![dict exists $configuration corners $name]} {
                fail "row [dict get $row name] names the corner $name, which the configuration does not hold"
            }
        }
        return [dict get $row corners]
    }
    if {[dict get $row samples] > 0} { return [list [typical_corner $configuration]] }
    return [dict keys [dict get $configuration corners]]
}

# Values of a run

# Read a run's values.csv: row, where, value, unit and netlist on every line
#   Every line must name a row and corner of the configuration, a number and the row's unit.
proc read_values {path configuration} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with the line 'row,where,value,unit,netlist'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        set place "$path line $number"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$place is garbled, it does not hold five fields: $line"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $configuration rows $name]} {
            fail "$place names the row '$name', which the configuration does not hold"
        }
        set row [dict get $configuration rows $name]
        if {![is_number $value]} { fail "$place is garbled, its value is not a number: $line" }
        if {$unit ne [dict get $row unit]} {
            fail "$place gives row $name in '$unit', where the row is in '[dict get $row unit]'"
        }
        if {$netlist ne "layout"} { fail "$place was simulated on the $netlist, not the extracted layout" }

        # Split the place into corner and sample
        set sample ""
        if {[is_size $row]} {
            set cell [lindex [split [dict get $row figure] .] 0]
            if {$where ne "the bounding box of $cell"} { fail "$place is garbled, it gives the size at '$where'" }
            set corner layout
        } elseif {![regexp {^(\S+)(?: \S+=\S+)*(?: sample (\d+))?$} $where -> corner sample]} {
            fail "$place is garbled, its place '$where' is not 'corner name=value ... sample N'"
        } elseif {$corner ni [row_corners $configuration $row]} {
            fail "$place gives row $name at $corner, where the configuration judges it only at\
                [join [row_corners $configuration $row] {, }]"
        }
        dict lappend values $name [list $corner $sample $value]
    }
    return $values
}

# Read a run's report.json: its verdict, its figures and the time it was written
proc read_report {path} {
    if {[catch {json::json2dict [read_text $path]} report]} { fail "$path is not a JSON report: $report" }
    foreach key {verdict figures} {
        if {![dict exists $report $key]} { fail "$path has no $key" }
    }
    dict set report date [clock format [file mtime $path] -format {%Y-%m-%d %H:%M}]
    return $report
}

# Margins and statistics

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

# Check that the report's worst figure of every row with a limit is the values file's
#   signoff records each row's worst as spec.ROW, so a report and a values file of two runs disagree.
proc check_report {configuration results report path} {
    dict for {name row} [dict get $configuration rows] {
        if {[margin $row 0] eq ""} { continue }
        set worst ""
        foreach result $results {
            if {[dict get $result row] ne $name} { continue }
            if {$worst eq "" || [dict get $result margin] < [margin $row $worst]} { set worst [dict get $result figure] }
        }
        if {![dict exists $report figures spec.$name]} { fail "$path has no figure spec.$name" }
        set reported [dict get $report figures spec.$name]
        if {abs($reported - $worst) > 1e-6 * max(abs($worst), 1e-12)} {
            fail "$path gives row $name a worst of $reported, the values file [number_text $worst], so they are not of one run"
        }
    }
}

# Find the result of a row at a corner
proc result_of {results name corner} {
    foreach result $results {
        if {[dict get $result row] eq $name && [dict get $result corner] eq $corner} { return $result }
    }
    fail "there is no result of row $name at $corner"
}

# Writing

# Write a number with four significant digits, or whole from 1000 up
proc number_text {value} {
    if {$value == 0} { return 0 }
    if {abs($value) >= 1000 && abs($value) < 1e9} { return [format %.0f $value] }
    set text [format %.4g $value]
    regsub {e([+-])0*(\d)} $text {e\1\2} text
    return $text
}

# Write a row's limits in words
proc limit_text {row} {
    set low [setting $row min ""]
    set high [setting $row max ""]
    if {$low ne "" && $high ne ""} {
        if {$low == $high} { return "exactly [number_text $low]" }
        return "[number_text $low] to [number_text $high]"
    }
    if {$low ne ""} { return "at least [number_text $low]" }
    if {$high ne ""} { return "at most [number_text $high]" }
    return none
}

# Write a list-table of reStructuredText
proc list_table {headings rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]\n
}

# Write the first line of every generated file
proc generated_line {run} {
    return ".. Generated by study/datasheet.tcl (make datasheet) from $run: do not edit."
}

# Name the commit that the generator runs at
proc commit_name {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} { fail "git cannot name the commit: $commit" }
    return $commit
}

# Name the sign-off run and the commit
proc run_words {report} {
    return "the sign-off run of [dict get $report date] (SIGNOFF [dict get $report verdict]), written at commit [commit_name]"
}

# Write the rows, their kinds and conditions
proc rows_text {configuration} {
    set lines {}
    dict for {name row} [dict get $configuration rows] {
        set kind [expr {[dict get $row kind] eq "own" ? "own" : "specification"}]
        if {[dict get $row stretch]} { append kind ", stretch" } else { append kind ", binding" }
        set limit [limit_text $row]
        if {$limit ne "none"} { append limit " [dict get $row unit]" }
        lappend lines [list $name $kind [dict get $row figure] $limit [setting $row about ""]]
    }
    return [list_table {Row Kind Figure Limit Condition} $lines]
}

# Write every row at every corner with its limit, figure and margin
proc table_text {configuration results} {
    set lines {}
    foreach result $results {
        set row [dict get $configuration rows [dict get $result row]]
        set corner [dict get $result corner]
        set figure [number_text [dict get $result figure]]
        if {[dict exists $result statistics]} {
            set figures [dict get $result statistics]
            set worst [expr {[dict exists $row min] ? "least" : "greatest"}]
            append corner ", [dict get $figures count] samples"
            set figure "$worst $figure, mean [number_text [dict get $figures mean]],\
                sigma [number_text [dict get $figures sigma]]"
        }
        set margin [dict get $result margin]
        if {$margin eq ""} {
            set status measured
            set margin_cell "no limit"
        } else {
            set status [expr {$margin >= 0 ? "met" : "missed"}]
            set margin_cell [number_text $margin]
        }
        lappend lines [list [dict get $result row] $corner [limit_text $row] $figure $margin_cell \
            [dict get $row unit] $status]
    }
    return [list_table {Row Corner Limit Figure Margin Unit Status} $lines]
}

# Simulations of the datasheet

# Name every run: its folder, configuration, bench, corner and conditions
proc datasheet_runs {configuration sims} {
    set runs {}
    foreach corner [dict keys [dict get $configuration corners]] {
        lappend runs sweep_$corner [list signoff/xc_pump.toml sweep $corner {}]
        lappend runs open_$corner [list signoff/datasheet.toml startup_wave $corner \
            [list --at iload=0 --at cycles=$::open_cycles]]
    }
    foreach corner $::startup_corners {
        lappend runs startup_$corner [list signoff/datasheet.toml startup_wave $corner {}]
    }
    return $runs
}

# Write the command of one run
proc run_command {sims name run} {
    lassign $run config bench corner extra
    return [list signoff sim $config $bench --corner $corner --samples 0 {*}$extra \
        --out [file join $sims $name] -j 1]
}

# Say whether a run folder holds a finished run of the sign-off run's pump
proc run_is_current {out reference} {
    set path [file join $out netlists $::cell.spice]
    if {![file exists [file join $out spec table.md]] || ![file readable $path]} { return 0 }
    return [expr {[read_text $path] eq [read_text $reference]}]
}

# Run the simulations that are missing or were made from another pump, some at a time
#   Each runs under nice with one core, since other long simulations share the machine.
proc run_simulations {runs sims reference mode jobs} {
    file mkdir $sims
    set waiting {}
    foreach {name run} $runs {
        if {$mode eq "all" || ($mode eq "missing" && ![run_is_current [file join $sims $name] $reference])} {
            lappend waiting $name $run
        }
    }
    if {[llength $waiting] == 0} {
        puts "datasheet.tcl: every simulation in $sims is current"
        return
    }
    set running [dict create]
    set failed {}
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < $jobs} {
            set waiting [lassign $waiting name run]
            set command [run_command $sims $name $run]
            puts "datasheet.tcl: running [join $command]"
            flush stdout
            set pipe [open |[concat nice $command [list 2>@1]] r]
            fconfigure $pipe -blocking 0
            dict set running $name [list $pipe [open [file join $sims $name.log] w]]
        }
        after 2000

        # Copy each run's output into its log, and collect the runs that ended
        dict for {name channels} $running {
            lassign $channels pipe log
            puts -nonewline $log [read $pipe]
            if {![eof $pipe]} { continue }
            close $log
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe}]} {
                puts "datasheet.tcl: $name failed, see [file join $sims $name.log]"
                lappend failed $name
            } else {
                puts "datasheet.tcl: $name finished"
            }
            dict unset running $name
        }
        flush stdout
    }
    if {[llength $failed] > 0} { fail "the simulations [join $failed {, }] failed, see their logs in $sims" }
}

# Find the one run folder of a bench
proc run_folder {out bench} {
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $folders] != 1} { fail "expected one run of $bench in $out, found [llength $folders]" }
    return [lindex $folders 0]
}

# Read the figures 'name = number' of a run log, the first of each name
proc log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && ![dict exists $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Take a figure that a run must have printed
proc needed_figure {figures name path} {
    if {![dict exists $figures $name] || ![is_number [dict get $figures $name]]} {
        fail "$path printed no number '$name'"
    }
    return [dict get $figures $name]
}

# Read the curve points 'point V I_nA' of a sweep log
proc sweep_points {path} {
    set points {}
    foreach line [split [read_text $path] \n] {
        if {![string match point* [string trim $line]]} { continue }
        if {![regexp {^\s*point\s+(\S+)\s+(\S+)\s*$} $line -> level current]
            || ![is_number $level] || ![is_number $current]} {
            fail "$path has a garbled point line: $line"
        }
        lappend points [list $level $current]
    }
    if {[llength $points] < 2} { fail "$path holds [llength $points] sweep points, fewer than two" }
    return [lsort -real -index 0 $points]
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

# Read the datasheet's simulations of every corner
proc read_simulations {configuration sims reference} {
    set found [dict create]
    foreach {name run} [datasheet_runs $configuration $sims] {
        lassign $run config bench corner
        set out [file join $sims $name]
        if {![run_is_current $out $reference]} {
            fail "$out holds no finished run of the sign-off run's pump (make datasheet runs it)"
        }
        set folder [run_folder $out $bench]
        set log [file join $folder run.log]
        dict set found $name folder $folder
        dict set found $name date [clock format [file mtime $log] -format {%Y-%m-%d %H:%M}]
        if {$bench eq "sweep"} {
            dict set found $name points [sweep_points $log]
        } else {
            set figures [log_figures $log]
            foreach figure {t_rise_us vpp_end drift_mv} {
                dict set found $name $figure [needed_figure $figures $figure $log]
            }
            dict set found $name wave [file join $folder startup_wave.txt]
            if {![file readable [dict get $found $name wave]]} { fail "$folder holds no startup_wave.txt" }
        }
    }
    return $found
}

# Mismatch study

# Read the margins of the mismatch samples, and the date it was made
proc read_mc400 {path} {
    set margins [dict create]
    set date ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^#.*Generated .* on (\S+?)[:.]} $line -> made]} { set date $made }
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
            || ![is_number [lindex $line 2]]} {
            fail "$path line $number is garbled, it is not 'corner sample inet_na': $line"
        }
        dict lappend margins [lindex $line 0] [lindex $line 2]
    }
    if {[dict size $margins] == 0} { fail "$path holds no samples" }
    if {$date eq ""} { fail "$path does not say when it was made" }
    return [dict create date $date margins $margins]
}

# Write the statistics of the mismatch study
proc mc400_text {mc400} {
    set lines {}
    dict for {corner margins} [dict get $mc400 margins] {
        set figures [margin_statistics $margins]
        lappend lines [list $corner [dict get $figures count] [format %.2f [dict get $figures least]] \
            [format %.2f [dict get $figures mean]] [format %.2f [dict get $figures sigma]] [dict get $figures below]]
    }
    return [list_table {Corner Samples "Least (nA)" "Mean (nA)" "Sigma (nA)" "Below 0 nA"} $lines]
}

# Figures beside the table

# Write the figures of every corner, each with the run that made it
proc figures_text {configuration results report simulations} {
    set corners [dict keys [dict get $configuration corners]]
    set lines {}

    # Take rows of the sign-off run
    foreach {name words} {
        vpp_load "VPP at 100 nA, trapezoids (V)"
        vpp_load_sine "VPP at 100 nA, sines (V)"
        held_load "Margin held at 1.6 V and 100 nA, trapezoids (nA)"
        held_load_sine "Margin held at 1.6 V and 100 nA, sines (nA)"
        ro_100na "Output resistance at 100 nA (MOhm)"
        vpp_open_200mv "VPP unloaded at 200 mV, from 0.7 V (V)"
        vpp_open_50mv "VPP unloaded at 50 mV, from 0.1 V (V)"
        start_time "Start-up to 1.5 V at 100 nA (us)"
        leak_stopped "Reverse leakage, clocks stopped, VPP at 1.6 V (nA)"
    } {
        set line [list $words sign-off]
        foreach corner $corners { lappend line [number_text [dict get [result_of $results $name $corner] figure]] }
        lappend lines $line
    }

    # Take the unloaded start-up runs and the sweeps
    set open_line [list "VPP unloaded at 400 mV after $::open_cycles cycles (V)" "open-circuit runs"]
    set drift_line [list "Its change over the last 100 cycles (mV)" "open-circuit runs"]
    set sweep_line [list "Greatest sweep level with current delivered (V)" sweeps]
    set unloaded [dict create]
    foreach corner $corners {
        set open [dict get $simulations open_$corner]
        lappend open_line [number_text [dict get $open vpp_end]]
        lappend drift_line [number_text [dict get $open drift_mv]]
        dict set unloaded "the open-circuit run at $corner" [dict get $open vpp_end]
        lassign [greatest_delivering [dict get $simulations sweep_$corner points]] level top
        lappend sweep_line [expr {$top ? "at least [number_text $level]" : [number_text $level]}]
        foreach {name words} {vpp_open_200mv "the open bench at 200 mV" vpp_open_50mv "the open bench at 50 mV"} {
            dict set unloaded "$words at $corner" [dict get [result_of $results $name $corner] figure]
        }
    }
    lappend lines $open_line $drift_line $sweep_line
    set text [list_table [concat Figure Run $corners] $lines]

    # Name the greatest unloaded VPP and the area
    lassign [greatest_of $unloaded] source greatest
    set key $::cell.area_um2
    set area ""
    dict for {name row} [dict get $configuration rows] {
        if {[dict get $row figure] eq $key} { set area [dict get [result_of $results $name layout] figure] }
    }
    if {$area eq ""} { fail "no row of the configuration gives $key" }
    if {![dict exists $report figures $key]} { fail "the report has no figure $key" }
    if {abs([dict get $report figures $key] - $area) > 1e-6 * $area} {
        fail "the report's $key of [dict get $report figures $key] differs from the values file's $area"
    }
    append text "\nThe greatest VPP with the pump unloaded is [number_text $greatest] V, from $source.\
        The area of $::cell, guard rings included, is [number_text $area] um2 (sign-off run).\n"
    return $text
}

# Check each start-up waveform against the sign-off run's start-up time
proc check_startup {results simulations} {
    foreach corner $::startup_corners {
        set wave [dict get $simulations startup_$corner t_rise_us]
        set signed [dict get [result_of $results start_time $corner] figure]
        if {abs($wave - $signed) > 0.01 * $signed} {
            fail "the start-up waveform at $corner rises in [number_text $wave] us, the sign-off run in\
                [number_text $signed] us"
        }
    }
}

# Date each kind of simulation by its latest run
proc latest_dates {simulations} {
    set latest [dict create]
    foreach {name found} $simulations {
        regexp {^([a-z]+)_} $name -> kind
        set date [dict get $found date]
        if {![dict exists $latest $kind] || [string compare $date [dict get $latest $kind]] > 0} {
            dict set latest $kind $date
        }
    }
    return $latest
}

# Write the runs that made the figures
proc runs_text {report values_path sims simulations mc400} {
    set latest [latest_dates $simulations]
    set folder [file dirname [file dirname $values_path]]
    set lines [list \
        [list sign-off "``signoff run signoff/xc_pump.toml``, SIGNOFF [dict get $report verdict]" \
            [dict get $report date] "``$folder``"] \
        [list sweeps "``signoff sim signoff/xc_pump.toml sweep --corner CORNER --samples 0 -j 1``" \
            [dict get $latest sweep] "``$sims/sweep_CORNER``"] \
        [list "open-circuit runs" "``signoff sim signoff/datasheet.toml startup_wave --corner CORNER --samples 0\
            --at iload=0 --at cycles=$::open_cycles -j 1``" [dict get $latest open] "``$sims/open_CORNER``"] \
        [list "start-up waveforms" "``signoff sim signoff/datasheet.toml startup_wave --corner CORNER --samples 0\
            -j 1`` at [join $::startup_corners { and }]" [dict get $latest startup] "``$sims/startup_CORNER``"] \
        [list "mismatch study" "``make mc400``" [dict get $mc400 date] "``build/mc400``"]]
    return [list_table {Run Command Date Folder} $lines]
}

# Plots

# Run a gnuplot script with its variables and check the PNG it writes
proc plot {script variables png} {
    set settings {}
    dict for {name value} $variables { lappend settings "$name='$value'" }
    file delete $png
    if {[catch {exec gnuplot -e "[join $settings {; }]; output_file='$png'" [file join $::bench_dir $script] 2>@1} \
        message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png]} { fail "gnuplot wrote no $png" }
    set fh [open $png rb]
    set magic [read $fh 4]
    close $fh
    if {$magic ne "\x89PNG"} { fail "$png is not a PNG" }
    puts "datasheet.tcl: drew $png"
}

# Plot VPP against load current from the sweep of every corner
proc plot_sweeps {simulations corners data note png} {
    set blocks {}
    foreach corner $corners {
        set block {}
        foreach point [dict get $simulations sweep_$corner points] { lappend block [join $point " "] }
        lappend blocks [join $block \n]
    }
    write_text $data "[join $blocks \n\n\n]\n"
    plot datasheet_sweep.gp [dict create data $data titles [join $corners " "] note $note] $png
}

# Plot the start-up waveforms
proc plot_startup {simulations note png} {
    set files {}
    foreach corner $::startup_corners { lappend files [dict get $simulations startup_$corner wave] }
    plot datasheet_startup.gp [dict create files [join $files " "] titles [join $::startup_corners " "] \
        note $note] $png
}

# Plot a histogram of the mismatch margins of every corner
proc plot_mc400 {mc400 data_dir png} {
    set files {}
    set titles {}
    dict for {corner margins} [dict get $mc400 margins] {
        set path [file join $data_dir mc400_$corner.dat]
        write_text $path "[join $margins \n]\n"
        lappend files $path
        lappend titles $corner
    }
    set note "mismatch study of [dict get $mc400 date] (make mc400)"
    plot datasheet_mc400.gp [dict create files [join $files " "] titles [join $titles " "] note $note] $png
}

# Generator

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -values build/signoff/xc_pump/spec/values.csv -report build/signoff/xc_pump/report.json \
        -config signoff/xc_pump.toml -mc400 doc/generated/mc400_samples.txt -doc doc/generated -sims build/datasheet \
        -simulate missing -parts all -jobs 2]
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr "datasheet.tcl: unknown option '$option' (use [join [dict keys $options] {, }])"
            exit 2
        }
        dict set options $option $value
    }
    dict with options {}
    if {${-simulate} ni {missing all none} || ${-parts} ni {all table}} {
        puts stderr "datasheet.tcl: -simulate takes missing, all or none, and -parts all or table"
        exit 2
    }

    if {[catch {
        # Read the configuration, the run's values and its report
        puts "datasheet.tcl: reading ${-config}, ${-values} and ${-report}"
        set configuration [read_configuration ${-config}]
        set values [read_values ${-values} $configuration]
        set report [read_report ${-report}]
        set results [row_results $configuration $values ${-values}]
        check_report $configuration $results $report ${-report}
        set run [run_words $report]

        # Make the rows and the table
        set texts [dict create]
        dict set texts datasheet_rows.rst "[generated_line $run]\n\n[rows_text $configuration]"
        dict set texts datasheet_table.rst "[generated_line $run]\n\n[table_text $configuration $results]"
        set plots {}

        if {${-parts} eq "all"} {
            # Run and read the sweeps and start-up runs of the sign-off run's pump
            set reference [file join [file dirname [file dirname ${-values}]] netlists $::cell.spice]
            if {![file readable $reference]} { fail "the sign-off run holds no extracted $reference" }
            set runs [datasheet_runs $configuration ${-sims}]
            if {${-simulate} ne "none"} { run_simulations $runs ${-sims} $reference ${-simulate} ${-jobs} }
            set simulations [read_simulations $configuration ${-sims} $reference]
            check_startup $results $simulations
            set mc400 [read_mc400 ${-mc400}]

            # Make the figures, the mismatch statistics and the runs
            set made "$run, the simulations in ${-sims} and the mismatch study of [dict get $mc400 date]"
            dict set texts datasheet_figures.rst \
                "[generated_line $made]\n\n[figures_text $configuration $results $report $simulations]"
            dict set texts datasheet_mc400.rst \
                "[generated_line "the mismatch study of [dict get $mc400 date] in ${-mc400}"]\n\n[mc400_text $mc400]"
            dict set texts datasheet_runs.rst \
                "[generated_line $made]\n\n[runs_text $report ${-values} ${-sims} $simulations $mc400]"

            # Draw the plots beside their data
            set data_dir [file join ${-sims} plot]
            file mkdir $data_dir
            set latest [latest_dates $simulations]
            plot_sweeps $simulations [dict keys [dict get $configuration corners]] [file join $data_dir sweep.dat] \
                "sweep runs of [dict get $latest sweep] in ${-sims}, commit [commit_name]" \
                [file join $data_dir datasheet_sweep.png]
            plot_startup $simulations "start-up runs of [dict get $latest startup] in ${-sims}, commit [commit_name]" \
                [file join $data_dir datasheet_startup.png]
            plot_mc400 $mc400 $data_dir [file join $data_dir datasheet_mc400.png]
            set plots [lmap name {sweep startup mc400} { file join $data_dir datasheet_$name.png }]
        }

        # Write every file only once all of them could be made
        file mkdir ${-doc}
        dict for {name text} $texts {
            write_text [file join ${-doc} $name] $text
            puts "datasheet.tcl: wrote [file join ${-doc} $name]"
        }
        foreach png $plots {
            file copy -force $png ${-doc}
            puts "datasheet.tcl: wrote [file join ${-doc} [file tail $png]]"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "datasheet.tcl: done"
}

#!/usr/bin/env tclsh
# Datasheet of the pump

package require csv
package require json

set ::study_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::study_dir]
source [file join $::root bench config.tcl]
source [file join $::study_dir statistics.tcl]
source [file join $::study_dir rst.tcl]
source [file join $::study_dir simulations.tcl]
source [file join $::study_dir plots.tcl]
cd $::root

# Name the cell and the lengths of the runs
set ::cell xc_pump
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

# Say whether a text is one finite number
proc is_number {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {abs(double($text)) < 1e300}} finite]} { return 0 }
    return $finite
}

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

# Check that the report's worst figure of every row with a limit is the values file's
#   signoff records each row's worst as spec.ROW, so a report and a values file of two runs disagree.
proc check_report {configuration results report path} {
    dict for {name row} [dict get $configuration rows] {
        if {[margin $row 0] eq ""} { continue }
        set worst ""
        foreach result $results {
            if {[dict get $result row] ne $name} { continue }
            if {[dict exists $result source]} { set worst ""; break }
            if {$worst eq "" || [dict get $result margin] < [margin $row $worst]} { set worst [dict get $result figure] }
        }

        # Skip a row that the run left unmeasured, whose figures come from the run logs
        if {$worst eq ""} { continue }
        if {![dict exists $report figures spec.$name]} { fail "$path has no figure spec.$name" }
        set reported [dict get $report figures spec.$name]
        if {abs($reported - $worst) > 1e-6 * max(abs($worst), 1e-12)} {
            fail "$path gives row $name a worst of $reported, the values file [number_text $worst], so they are not of one run"
        }
    }
}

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
        set results [row_results $configuration $values ${-values} [unmeasured_rows $report] \
            [file dirname ${-values}]]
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

#!/usr/bin/env tclsh
# Mismatch spread of the held load row

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source study/pool.tcl

# Read the current margin of every mismatch sample of one signoff sim folder
#   A sample whose held run failed, or printed no figure, is an error, not a pass, and so is a
#   folder that holds other than the count of samples asked for.
proc sample_margins {out {count ""}} {
    set margins [dict create]
    foreach log [lsort [glob -nocomplain $out/spec/held/*_sample_*/command.log]] {
        if {![regexp {_sample_(\d+)/command.log$} $log -> sample]} { continue }
        set fh [open $log r]
        set text [read $fh]
        close $fh
        if {[regexp -line {^held: (.*)$} $text -> reason]} {
            error "mc400.tcl: sample $sample failed: $reason"
        }
        if {![regexp -line {^inet_na = (\S+)$} $text -> value] || ![string is double -strict $value]} {
            error "mc400.tcl: sample $sample printed no current margin"
        }
        dict set margins $sample $value
    }
    if {[dict size $margins] == 0} { error "mc400.tcl: no samples in $out" }
    if {$count ne "" && [dict size $margins] != $count} {
        error "mc400.tcl: $out holds [dict size $margins] of the $count samples"
    }
    return $margins
}

# Read the margins of a finished folder, with the count asked for
proc sample_margins_of {count out} {
    sample_margins $out $count
}

# Make one job per corner: the held load row with its mismatch samples
proc mc400_jobs {corners samples} {
    set jobs {}
    foreach corner $corners {
        set out build/mc400/$corner
        set command [list signoff sim signoff/xc_pump.toml held --corner $corner --samples $samples --out $out -j 4 \
            --at vdd=0.4 --at vstart=1.5 --at iload=1e-7 --at drive=0]
        lappend jobs [pool_job $corner $command $out [list sample_margins_of $samples] -summary [list apply {{margins} {
            format "%d samples" [dict size $margins]
        }}]]
    }
    return $jobs
}

# Least, mean and sample sigma of a list, and how many lie below zero
proc margin_statistics {values} {
    set count [llength $values]
    if {$count < 2} { error "mc400.tcl: at least two samples are needed, not $count" }
    set least [lindex $values 0]
    set sum 0.0
    set below 0
    foreach value $values {
        if {$value < $least} { set least $value }
        set sum [expr {$sum + $value}]
        if {$value < 0} { incr below }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    dict create count $count least $least mean $mean sigma [expr {sqrt($squares / ($count - 1))}] below $below
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set samples 400
    set corners {tt fs_cold}
    set report 0
    set resume 0
    foreach {option value} $argv {
        switch -- $option {
            -samples { set samples $value }
            -corners { set corners [split $value ,] }
            -report { set report $value }
            -resume { set resume $value }
            default {
                puts stderr "mc400.tcl: unknown option '$option' (use -samples N, -corners A,B, -report 1 or -resume 1)"
                exit 2
            }
        }
    }

    # Run the held load row with its mismatch samples at every corner at once, one folder each
    #   -report 1 runs nothing and reads the folders of the last run, and -resume 1 keeps every
    #   corner whose folder holds a finished run of the same command.
    set jobs [mc400_jobs $corners $samples]
    if {$report} {
        set margins [dict create]
        set failures [dict create]
        foreach job $jobs {
            if {[catch {{*}[dict get $job reader] [dict get $job folder]} found]} {
                dict set failures [dict get $job name] $found
                puts stderr $found
            } else {
                dict set margins [dict get $job name] $found
            }
        }
    } else {
        set result [pool_run $jobs -workers [llength $jobs] -resume $resume -prefix mc400.tcl -echo 1]
        set margins [dict get $result figures]
        set failures [dict get $result failures]
    }

    # Form the statistics of every corner that was read
    set rows {}
    set sample_lines {}
    dict for {corner found} $margins {
        if {[catch {margin_statistics [dict values $found]} figures]} {
            puts stderr $figures
            dict set failures $corner $figures
            continue
        }
        dict for {sample margin} $found { lappend sample_lines "$corner $sample $margin" }
        lappend rows $corner $figures
        puts [format "mc400.tcl: %s: %d samples, least %.2f nA, mean %.2f nA, sigma %.2f nA, %d below 1.5 V" \
            $corner [dict get $figures count] [dict get $figures least] [dict get $figures mean] \
            [dict get $figures sigma] [dict get $figures below]]
    }
    if {[llength $rows] == 0} {
        puts stderr "mc400.tcl: no corner could be read, nothing was written"
        exit 1
    }

    # Write the table of the crossings page
    set path doc/generated/mc400_table.rst
    set fh [open $path w]
    puts $fh ".. Generated by study/mc400.tcl (make mc400) on [clock format [clock seconds] -format %Y-%m-%d]: do not edit."
    puts $fh ""
    puts $fh ".. list-table::"
    puts $fh "   :header-rows: 1"
    puts $fh ""
    foreach heading {Corner Samples "Least (nA)" "Mean (nA)" "Sigma (nA)" "Below 1.5 V"} {
        puts $fh [expr {$heading eq "Corner" ? "   * - $heading" : "     - $heading"}]
    }
    foreach {corner figures} $rows {
        puts $fh "   * - $corner"
        puts $fh "     - [dict get $figures count]"
        puts $fh [format "     - %.2f" [dict get $figures least]]
        puts $fh [format "     - %.2f" [dict get $figures mean]]
        puts $fh [format "     - %.2f" [dict get $figures sigma]]
        puts $fh "     - [dict get $figures below]"
    }
    close $fh
    puts "mc400.tcl: wrote $path"

    # Write every sample's margin for the datasheet's histogram
    set path doc/generated/mc400_samples.txt
    set fh [open $path w]
    puts $fh "# Margin in nA of each mismatch sample of the held load row (VPP held at 1.5 V, 100 nA, 400 mV)"
    puts $fh "# Generated by study/mc400.tcl (make mc400) on [clock format [clock seconds] -format %Y-%m-%d]: do not edit."
    puts $fh "# corner sample inet_na"
    foreach line $sample_lines { puts $fh $line }
    close $fh
    puts "mc400.tcl: wrote $path"

    # Fail on every corner that could not be read
    if {[dict size $failures]} {
        puts stderr "mc400.tcl: [dict size $failures] of [llength $corners] corners failed, the files hold the others"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Dickson peer comparison

set ::peer_dir [file dirname [file normalize [info script]]]
source [file join $::peer_dir model_study.tcl]

# Set the corners of the peer
set ::peer_corners {tt ss_cold ff_hot}

# Set the held levels about 100 nA at 400 mV
set ::hundred_levels {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55}

# Set the current of the Ro row
set ::hundred_current 100e-9

# Pick the cycles of a Dickson run
#   The diodes of the cold corner carry picoamperes at 50 mV and settle the slowest.
proc peer_cycles {condition corner} {
    set cold [expr {$corner eq "ss_cold"}]
    switch -- $condition {
        400mV { return [expr {$cold ? 4000 : 2000}] }
        200mV { return [expr {$cold ? 8000 : 4000}] }
        50mV { return [expr {$cold ? 8000 : 4000}] }
    }
    error "peer: unknown condition '$condition'"
}

# Form the ratio of the cross-coupled figure to the Dickson one
#   Where either figure is missing or not positive there is no ratio.
proc peer_ratio {xc sd name} {
    if {![dict exists $xc $name] || ![dict exists $sd $name]} { return "" }
    set top [dict get $xc $name]
    set bottom [dict get $sd $name]
    if {!($top > 0 && $bottom > 0)} { return "" }
    format %.3g [expr {$top / double($bottom)}]
}

# Read the cross-coupled figures of one condition from the study's runs
#   A run that is missing or cannot be read fails with its reason.
proc xc_figures {folder condition corner} {
    set runs [dict create]
    foreach level {zero low high} {
        set name ${corner}_${condition}_trapezoid_$level
        set out [file join $folder $name]
        if {![file isdirectory $out]} { error "peer: the study run $out is missing (make study writes it)" }
        dict set runs $level [read_run_currents [run_output $out]]
    }
    simulated_figures $runs $condition
}

# Read one row of a generated list table by its first cell
#   The header row names the corners, so the values are returned against them.
proc table_row {path label} {
    if {![file readable $path]} { error "peer: cannot read $path" }
    set rows {}
    set row {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $row]} { lappend rows $row }
            set row [list [string trim $cell]]
        } elseif {[llength $row] && [regexp {^     - (.*)$} $line -> cell]} {
            lappend row [string trim $cell]
        } elseif {[llength $row] && [string trim $line] eq ""} {
            lappend rows $row
            set row {}
        }
    }
    if {[llength $row]} { lappend rows $row }
    set header ""
    foreach row $rows {
        if {[lindex $row 0] eq "Figure" && $header eq ""} { set header $row }
        if {[lindex $row 0] eq $label} {
            if {$header eq ""} { error "peer: $path has no header row before '$label'" }
            set values [dict create]
            foreach corner [lrange $header 1 end] value [lrange $row 1 end] {
                dict set values $corner $value
            }
            return $values
        }
    }
    error "peer: $path has no row '$label'"
}

# Read the cross-coupled Ro at 100 nA of a corner, in ohms
proc xc_ro_hundred {path corner} {
    set values [table_row $path "load.ro_mohm at 100 nA (MOhm)"]
    if {![dict exists $values $corner]} { error "peer: $path gives no Ro at 100 nA for $corner" }
    set value [dict get $values $corner]
    if {![string is double -strict $value]} { error "peer: $path gives '$value' as Ro at 100 nA for $corner" }
    expr {1e6 * $value}
}

# Form the Dickson Ro about 100 nA from held levels
#   The chord is taken between the two neighbouring levels whose currents lie either side of
#   100 nA. Points is a list of level and current pairs.
proc hundred_chord {points} {
    set points [lsort -real -index 0 $points]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower v1 i1
        lassign $upper v2 i2
        if {$i1 >= $::hundred_current && $i2 < $::hundred_current} {
            return [dict create ro [ro_from_points $v1 $i1 $v2 $i2] vlow $v1 vhigh $v2 ilow $i1 ihigh $i2]
        }
    }
    set first [lindex $points 0 1]
    if {$first < $::hundred_current} {
        return [dict create error [format "delivers only %.3g nA into 0 V" [expr {1e9 * $first}]]]
    }
    dict create error [format "still delivers %.3g nA at %g V" [expr {1e9 * [lindex $points end 1]}] [lindex $points end 0]]
}

# Read a finished Dickson run
#   signoff's printout of the run, kept beside its folder, must name the same corner, cycles, vdd,
#   held level and window as the job. Settings is a name, a corner, a vdd, a held level and a
#   cycle count.
proc peer_currents {settings out} {
    lassign $settings name corner vdd vhold cycles
    if {[catch {slurp $out.out} said]} { error "peer: $name left no printout $out.out" }
    set wanted [dict create cycles $cycles vdd $vdd vstart $vhold window [run_window $cycles]]
    set ran ""
    set pairs {}
    regexp -line {^sd_study (\S+) ([^:]*):} $said -> ran pairs
    if {$ran ne $corner} { error "peer: the printout of $name names no run at $corner" }
    foreach pair $pairs {
        lassign [split $pair =] key value
        if {![dict exists $wanted $key] || ![string is double -strict $value] || $value != [dict get $wanted $key]} {
            error "peer: the printout of $name gives $pair, not the job's setting"
        }
        dict unset wanted $key
    }
    if {[dict size $wanted]} { error "peer: the printout of $name does not give [join [dict keys $wanted] {, }]" }
    read_run_currents [run_output $out sd_study]
}

# Make the job of one held Dickson run in its own folder
proc peer_job {settings} {
    lassign $settings name corner vdd vhold cycles
    set out build/peer/$name
    set command [list nice -n 10 signoff sim signoff/peer.toml sd_study --corner $corner --samples 0 \
        --out $out -j 1 --at vdd=$vdd --at vstart=$vhold --at cycles=$cycles --at window=[run_window $cycles]]
    pool_job $name $command $out [list peer_currents $settings] -says {^sd_study .*$} -summary currents_words
}

# Make the jobs of the three conditions, the longest first
proc condition_jobs {} {
    set plan {}
    foreach {condition -} $::conditions {
        foreach corner $::peer_corners {
            foreach level {zero low high} {
                lappend plan [list ${corner}_${condition}_$level $corner [dict get $::conditions $condition vdd] \
                    [format %.4f [level_vpp $condition $level]] [peer_cycles $condition $corner]]
            }
        }
    }
    lmap settings [lsort -integer -decreasing -index 4 $plan] { peer_job $settings }
}

# Make the jobs of the levels about 100 nA at one corner
proc hundred_jobs {corner} {
    lmap vhold $::hundred_levels {
        peer_job [list ${corner}_hundred_[format %.2f $vhold] $corner 0.4 [format %.4f $vhold] \
            [peer_cycles 400mV $corner]]
    }
}

# Format a ratio cell, marked where either figure has not settled
proc ratio_cell {xc sd name} {
    set ratio [peer_ratio $xc $sd $name]
    if {$ratio eq ""} { return "" }
    foreach side [list $xc $sd] {
        if {[dict exists $side change_$name] && [dict get $side change_$name] > $::settle_share} {
            return "$ratio (unsettled)"
        }
    }
    return $ratio
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $::root
    set started [clock seconds]

    # Read the options
    #   -resume 1 keeps every run whose folder holds a finished run of the same command.
    set ::resume 0
    foreach {option value} $argv {
        switch -- $option {
            -resume { set ::resume [string is true -strict $value] }
            default {
                puts stderr "peer: unknown option '$option' (use -resume 1)"
                exit 2
            }
        }
    }

    # Read the cross-coupled side
    set xc [dict create]
    set failures [dict create]
    foreach {condition -} $::conditions {
        foreach corner $::peer_corners {
            if {[catch {xc_figures build/study $condition $corner} figures]} {
                dict set failures xc_${corner}_$condition $figures
                set figures [dict create failed $figures]
            }
            dict set xc $condition $corner $figures
        }
    }
    foreach corner $::peer_corners {
        if {[catch {xc_ro_hundred doc/bench.rst $corner} ro]} {
            dict set failures xc_${corner}_hundred $ro
            dict set xc hundred $corner [dict create failed $ro]
        } else {
            dict set xc hundred $corner [dict create ro $ro]
        }
    }
    puts "peer: read the cross-coupled figures from build/study and doc/bench.rst"

    # Run the Dickson pump at the three conditions, two at a time
    set jobs [condition_jobs]
    puts "peer: [llength $jobs] runs of the extracted Dickson pump, $::workers at a time, in build/peer"
    flush stdout
    set result [pool_run $jobs -workers $::workers -resume $::resume -prefix peer]
    set runs [dict get $result figures]
    set failures [dict merge $failures [dict get $result failures]]
    set reused [llength [dict get $result kept]]
    set total [llength $jobs]

    # Run the levels about 100 nA where the pump delivers that much into 0 V
    set jobs {}
    foreach corner $::peer_corners {
        set name ${corner}_400mV_zero
        if {![dict exists $runs $name]} { continue }
        if {[dict get $runs $name last] < $::hundred_current} {
            puts [format "peer: %s delivers %.3g nA into 0 V at 400 mV, so no level about 100 nA is run" \
                $corner [expr {1e9 * [dict get $runs $name last]}]]
            continue
        }
        lappend jobs {*}[hundred_jobs $corner]
    }
    if {[llength $jobs]} {
        puts "peer: [llength $jobs] runs at the levels about 100 nA"
        set result [pool_run $jobs -workers $::workers -resume $::resume -prefix peer]
        set runs [dict merge $runs [dict get $result figures]]
        set failures [dict merge $failures [dict get $result failures]]
        incr reused [llength [dict get $result kept]]
        incr total [llength $jobs]
    }

    # Form the Dickson figures of the three conditions
    set sd [dict create]
    foreach {condition -} $::conditions {
        foreach corner $::peer_corners {
            set levels [dict create]
            set missing {}
            foreach level {zero low high} {
                set name ${corner}_${condition}_$level
                if {[dict exists $runs $name]} {
                    dict set levels $level [dict get $runs $name]
                } else {
                    lappend missing $name
                }
            }
            if {[llength $missing]} {
                dict set sd $condition $corner [dict create failed "peer: no current from [join $missing {, }]"]
            } else {
                dict set sd $condition $corner [simulated_figures $levels $condition]
            }
        }
    }

    # Form the Dickson Ro about 100 nA
    foreach corner $::peer_corners {
        set zero ${corner}_400mV_zero
        if {![dict exists $runs $zero]} {
            dict set sd hundred $corner [dict create failed "peer: no current from $zero"]
            continue
        }
        set points [list [list 0.0 [dict get $runs $zero last]]]
        set missing {}
        if {[dict get $runs $zero last] >= $::hundred_current} {
            foreach vhold $::hundred_levels {
                set name ${corner}_hundred_[format %.2f $vhold]
                if {[dict exists $runs $name]} {
                    lappend points [list $vhold [dict get $runs $name last]]
                } else {
                    lappend missing $name
                }
            }
        }
        if {[llength $missing]} {
            dict set sd hundred $corner [dict create failed "peer: no current from [join $missing {, }]"]
        } elseif {[catch {hundred_chord $points} chord]} {
            dict set sd hundred $corner [dict create error $chord]
        } else {
            dict set sd hundred $corner $chord
        }
    }

    # Write the table
    set lines [list ".. Generated by study/peer.tcl (make peer) on [clock format $started -format %Y-%m-%d]: do not edit."]
    if {$reused} { lappend lines ".. $reused of the $total runs were kept from an earlier run in build/peer (-resume 1)." }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Condition" "     - Corner"
    foreach name {isc ro voc} {
        lassign [dict get $::units $name] scale unit
        set label [dict get $::labels $name]
        lappend lines "     - $label XC ($unit)" "     - $label SD ($unit)" "     - $label XC/SD"
    }
    lappend lines "     - SD change over the last window"
    set printed {}
    foreach {condition -} $::conditions {
        foreach corner $::peer_corners {
            set xc_side [dict get $xc $condition $corner]
            set sd_side [dict get $sd $condition $corner]
            set label [format "%g mV, %g V" [expr {1e3 * [dict get $::conditions $condition vdd]}] \
                [dict get $::conditions $condition vpp]]
            lappend lines "   * - $label" "     - $corner"
            set cells {}
            foreach name {isc ro voc} {
                set triple [list [figure_cell $xc_side $name] [figure_cell $sd_side $name] \
                    [ratio_cell $xc_side $sd_side $name]]
                foreach cell $triple { lappend lines "     - $cell" }
                lappend cells [format "%-34s" [join $triple ", "]]
            }
            set change [expr {[dict exists $sd_side failed] ? "" : [change_cell $sd_side]}]
            lappend lines "     - $change"
            lappend printed [format "%-14s %-8s %s %s" $label $corner [join $cells " "] $change]
        }
    }
    set fh [open doc/generated/peer_table.rst w]
    puts $fh [join $lines \n]

    # Write the Ro about 100 nA
    puts $fh ""
    puts $fh ".. list-table::"
    puts $fh "   :header-rows: 1"
    puts $fh ""
    puts $fh "   * - Corner\n     - Ro XC at 100 nA (MOhm)\n     - Ro SD about 100 nA (MOhm)\n     - SD levels (V) and currents (nA)\n     - Ro XC/SD"
    set hundred_printed {}
    foreach corner $::peer_corners {
        set xc_side [dict get $xc hundred $corner]
        set sd_side [dict get $sd hundred $corner]
        set where ""
        if {[dict exists $sd_side ro]} {
            set where [format "%g to %g, %.4g to %.4g" [dict get $sd_side vlow] [dict get $sd_side vhigh] \
                [expr {1e9 * [dict get $sd_side ilow]}] [expr {1e9 * [dict get $sd_side ihigh]}]]
            set sd_cell [figure_cell $sd_side ro]
        } elseif {[dict exists $sd_side error]} {
            set sd_cell "none"
            set where [dict get $sd_side error]
        } else {
            set sd_cell [figure_cell $sd_side ro]
        }
        set row [list $corner [figure_cell $xc_side ro] $sd_cell $where [peer_ratio $xc_side $sd_side ro]]
        puts $fh "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] { puts $fh "     - $cell" }
        lappend hundred_printed [format "%-8s %-10s %-10s %-36s %s" {*}$row]
    }
    close $fh

    # Print the tables and every figure that could not be formed
    puts ""
    puts [format "%-14s %-8s %-34s %-34s %-34s %s" condition corner "Isc (nA) XC, SD, XC/SD" \
        "Ro (MOhm) XC, SD, XC/SD" "Voc (V) XC, SD, XC/SD" "SD change over the last window"]
    puts [join $printed \n]
    puts ""
    puts [format "%-8s %-10s %-10s %-36s %s" corner "Ro XC" "Ro SD" "SD levels (V) and currents (nA)" "XC/SD at 100 nA, 400 mV"]
    puts [join $hundred_printed \n]
    foreach key [concat [dict keys $::conditions] hundred] {
        if {![dict exists $sd $key]} { continue }
        foreach corner $::peer_corners {
            foreach side {xc sd} {
                set figures [dict get [set $side] $key $corner]
                foreach reason {error failed} {
                    if {[dict exists $figures $reason]} { puts "$side $key $corner: [dict get $figures $reason]" }
                }
            }
        }
    }
    puts "peer: a figure that moved by more than [expr {100 * $::settle_share}]% over the last window is marked unsettled"
    puts "peer: wrote doc/generated/peer_table.rst after [expr {([clock seconds] - $started + 30) / 60}] minutes"

    # Fail on any run or figure that could not be read
    if {[dict size $failures]} {
        puts "peer: [dict size $failures] of the runs and readings failed: [join [dict keys $failures] {, }]"
        exit 1
    }
}

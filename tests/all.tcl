#!/usr/bin/env tclsh
# Seglatch test runner

# Read the options
set misses_file tests/misses
set pattern tests/*.test
foreach {option value} $argv {
    switch -- $option {
        -misses { set misses_file $value }
        -files { set pattern $value }
        default {
            puts stderr "all.tcl: unknown option '$option' (use -misses FILE or -files PATTERN)"
            exit 2
        }
    }
}

# Read the listed misses: a test name and its reason on each line
proc read_misses {path} {
    if {![file readable $path]} {
        puts stderr "all.tcl: cannot read the list of misses '$path'"
        exit 2
    }
    set misses [dict create]
    set fh [open $path r]
    set number 0
    while {[gets $fh line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^([A-Za-z0-9_.:-]+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "all.tcl: $path line $number is not 'test-name reason': $line"
            exit 2
        }
        dict set misses $name $reason
    }
    close $fh
    return $misses
}
set misses [read_misses $misses_file]

# Run each test file in its own tclsh and read its verdicts
set files [lsort [glob -nocomplain $pattern]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files match '$pattern'"
    exit 2
}
set passed {}
set failed {}
foreach file $files {
    puts "running $file"
    flush stdout
    set pipe [open |[list [info nameofexecutable] $file -verbose pe 2>@1] r]
    set seen 0
    set detail 0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr seen
            puts "  pass $name"
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
            incr seen
            set detail 0
            puts "  FAIL $name"
        } elseif {[regexp {^==== \S+ .* FAILED$} $line]} {
            set detail 1
        } elseif {$detail || [regexp {^Test file error|error} $line]} {
            puts "    $line"
        }
    }
    if {[catch {close $pipe} message] || $seen == 0} {
        lappend failed [file rootname [file tail $file]]:file
        puts "  FAIL [file tail $file] did not run to its end: $message"
    }
}

# Sort the failures into listed misses and the rest
set listed {}
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        puts "listed miss now passes, take it off the list: $name"
    } elseif {$name ni $failed} {
        puts "listed miss was not run: $name"
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name $unlisted {
    puts "unlisted failure: $name"
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]

#!/usr/bin/env tclsh
# Deck writer of the cross-coupled pumps of other stage counts

# Write the stopped-clock and start-up decks of a cross-coupled pump from the six-stage pump's
#   The six-stage decks bench/stopped.sp and bench/startup.sp are hand-written. For a pump of N
#   stages the device line names its cell, and the stopped deck's steering guesses and its list
#   of latches are typed out for N stages in the same pattern: stage k's output at k/N of the
#   held VPP, and of its branches the one whose clock starts high at its output and the other at
#   its input. Typed out for xc_pump and six stages, each deck reads as the hand-written one.

set ::decks_dir [file dirname [file normalize [info script]]]

# Read a file whole
proc deck_slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Write one level of the steering guess: k/N of vhold
proc share_of_vhold {k stages} {
    if {$k == 0} { return 0 }
    if {$k == $stages} { return "{vhold}" }
    if {$k == 1} { return "{vhold/$stages}" }
    return "{$k*vhold/$stages}"
}

# Type out the stopped deck's steering guess for N stages
proc stopped_nodeset {stages} {
    set outputs {}
    for {set k 1} {$k < $stages} {incr k} {
        lappend outputs "v(xdut.n$k)=[share_of_vhold $k $stages]"
    }
    set lines {}
    for {set i 0} {$i < [llength $outputs]} {incr i 3} {
        lappend lines [join [lrange $outputs $i [expr {$i + 2}]] " "]
    }
    set lines [lmap line $lines { string cat "+ " $line }]
    lset lines 0 ".nodeset [string range [lindex $lines 0] 2 end]"
    for {set k 1} {$k <= $stages} {incr k} {
        lassign [expr {$k % 2 ? [list [expr {$k - 1}] $k] : [list $k [expr {$k - 1}]]}] a b
        lappend lines "+ v(xdut.xs$k.a)=[share_of_vhold $a $stages] v(xdut.xs$k.b)=[share_of_vhold $b $stages]"
    }
    join $lines \n
}

# Type out the stopped deck's list of latches for N stages
proc stopped_latches {stages} {
    set lines [list "let latches = vector($stages)"]
    for {set k 1} {$k <= $stages} {incr k} {
        lappend lines "let latches\[[expr {$k - 1}]\] = v(xdut.xs$k.a) - v(xdut.xs$k.b)"
    }
    join $lines \n
}

# Replace one part of a deck, which must be found exactly once
proc replace_once {text pattern replacement what} {
    set count [regsub -all -line -- $pattern $text $replacement result]
    if {$count != 1} {
        error "decks.tcl: the six-stage deck holds $count of $what, not one"
    }
    return $result
}

# Name the stage count in words where the deck says it
proc count_word {stages} {
    set words {2 two 3 three 4 four 5 five 6 six 7 seven 8 eight 9 nine 10 ten 11 eleven 12 twelve}
    expr {[dict exists $words $stages] ? [dict get $words $stages] : $stages}
}

# Return the stopped deck of one pump
proc stopped_deck {cell stages} {
    if {![string is integer -strict $stages] || $stages < 2} {
        error "decks.tcl: a pump needs two stages or more, not '$stages'"
    }
    set text [deck_slurp [file join $::decks_dir stopped.sp]]
    set text [replace_once $text {^xdut clk clkb vpp 0 xc_pump$} "xdut clk clkb vpp 0 $cell" "the device line"]
    set guess [string map {\\ \\\\ & \\&} [stopped_nodeset $stages]]
    set text [replace_once $text {^\.nodeset .*(\n\+ .*)*$} $guess "the steering guess"]
    set latches [string map {\\ \\\\ & \\&} [stopped_latches $stages]]
    set text [replace_once $text {^let latches = vector\(6\)(\nlet latches\[\d\] = .*)*$} $latches "the list of latches"]
    set text [replace_once $text {^\* Reverse current drawn from VPP, and the latch of stage 6$} \
        "* Reverse current drawn from VPP, and the latch of stage $stages" "the latch's comment"]
    set text [replace_once $text {^let latch_mv = 1000 \* \(v\(xdut\.xs6\.a\) - v\(xdut\.xs6\.b\)\)$} \
        "let latch_mv = 1000 * (v(xdut.xs$stages.a) - v(xdut.xs$stages.b))" "the last stage's latch"]
    set text [replace_once $text {^\* Find the least latch of the six stages$} \
        "* Find the least latch of the [count_word $stages] stages" "the least latch's comment"]
    return $text
}

# Return the start-up deck of one pump, which runs at most the given count of cycles
proc startup_deck {cell {cycles 500}} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "decks.tcl: a start-up run needs a positive count of cycles, not '$cycles'"
    }
    set text [deck_slurp [file join $::decks_dir startup.sp]]
    set text [replace_once $text {^xdut clk clkb vpp 0 xc_pump$} "xdut clk clkb vpp 0 $cell" "the device line"]
    replace_once $text {^\.tran \{period/10\} \{500\*period\} uic$} ".tran {period/10} {$cycles*period} uic" \
        "the run's length"
}

# Write both decks of one pump into bench/, with a line that names their writer
proc write_decks {cell stages {cycles 500}} {
    set note "* Written by bench/decks.tcl from the six-stage pump's deck: edit those, not this file."
    foreach {kind text} [list stopped [stopped_deck $cell $stages] startup [startup_deck $cell $cycles]] {
        set lines [split $text \n]
        set text [join [linsert $lines 1 $note] \n]
        set fh [open [file join $::decks_dir ${kind}_$cell.sp] w]
        puts -nonewline $fh $text
        close $fh
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: decks.tcl PUMP"
        exit 2
    }
    set pump [lindex $argv 0]
    if {[catch {
        source [file join [file dirname $::decks_dir] layout pumps.tcl]
        set parameters [pump_parameters $pump]
        set cycles [expr {[dict exists $parameters startup_cycles] ? [dict get $parameters startup_cycles] : 500}]
        write_decks $pump [dict get $parameters stages] $cycles
    } message]} {
        puts stderr $message
        exit 2
    }
}

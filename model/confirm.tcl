#!/usr/bin/env tclsh
# Sizing check on a schematic pump of any switch size

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]

# Write a six-stage pump deck with nf_n and nf_p fingers of the given widths
#   The pump is the schematic of netlist/ with a trial switch in place of xc_switch, and it
#   starts as the benches do, from bench/pump.spice.
#   With hold set, VPP is held at vstart by a source and the deck prints the current that the
#   pump delivers into it over the last 100 of its cycles.
proc confirm_deck {corner nf_n nf_p wn wp iload {vstart 1.6} {cycles 100} {hold 0} {vdd ""}} {
    set root [file dirname $::here]
    if {$vdd eq ""} { set vdd [dict get $::corners $corner vdd] }
    set lines [list "Sizing check, $corner, $nf_n x $wn um NMOS, $nf_p x $wp um PMOS" [kit_header $corner]]
    lappend lines ".option num_threads=1 abstol=1e-15 reltol=1e-4"

    # Trial switch with the ports of xc_switch
    lappend lines ".subckt xc_switch in out a b vss"
    for {set i 1} {$i <= $nf_n} {incr i} {
        lappend lines "XM1_$i a b in in sky130_fd_pr__nfet_01v8_lvt w=$wn l=0.35"
        lappend lines "XM2_$i b a in in sky130_fd_pr__nfet_01v8_lvt w=$wn l=0.35"
    }
    for {set i 1} {$i <= $nf_p} {incr i} {
        lappend lines "XM3_$i a b out out sky130_fd_pr__pfet_01v8_lvt w=$wp l=0.35"
        lappend lines "XM4_$i b a out out sky130_fd_pr__pfet_01v8_lvt w=$wp l=0.35"
    }
    lappend lines ".ends xc_switch"

    # Schematic of every other cell
    foreach cell {mim_unit xc_branch xc_stage xc_pump} {
        lappend lines ".include [file join $root netlist $cell.spice]"
    }

    # Bench clocks and start
    lappend lines "xdut clk clkb vpp 0 xc_pump" ".param vdd = $vdd vstart = $vstart"
    lappend lines ".param amplitude = {vdd} drive = 0 start = 1 top = {vstart}"
    lappend lines ".include [file join $root bench pump.spice]"
    if {$hold} {
        lappend lines "vhold vpp 0 $vstart"
        lappend lines ".tran 100n ${cycles}u uic" ".control" "run"
        lappend lines "meas tran delivered avg i(vhold) from=[expr {$cycles - 100}]u to=${cycles}u"
        lappend lines "let delivered_na = 1e9 * delivered" "echo delivered_na = \$&delivered_na" ".endc" ".end"
    } else {
        lappend lines "cload vpp 0 10p" "iload vpp 0 $iload"
        lappend lines ".tran 10n ${cycles}u uic" ".control" "run"
        lappend lines "meas tran vpp avg v(vpp) from=[expr {$cycles - 5}]u to=${cycles}u" "echo vpp = \$&vpp" ".endc" ".end"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Read trial sizes as corner:nf_n:nf_p:wn:wp and run them side by side
    #   hold=V holds VPP at V for 1000 cycles and prints the delivered current instead, and
    #   vdd=V sets the clock amplitude in place of the corner's.
    set iload 110n
    set hold ""
    set vdd ""
    set trials {}
    foreach arg $argv {
        if {[regexp {^iload=(\S+)$} $arg -> iload]} { continue }
        if {[regexp {^hold=([0-9.]+)$} $arg -> hold]} { continue }
        if {[regexp {^vdd=([0-9.]+)$} $arg -> vdd]} { continue }
        if {![regexp {^(\w+):(\d+):(\d+):([0-9.]+):([0-9.]+)$} $arg -> c nn np wn wp] || ![dict exists $::corners $c]} {
            puts stderr "confirm.tcl: a trial is corner:nf_n:nf_p:wn:wp with a corner of model/corners.tcl, not '$arg'"
            exit 2
        }
        lappend trials [list $c $nn $np $wn $wp]
    }
    set jobs {}
    foreach trial $trials {
        lassign $trial c nn np wn wp
        set dir [file join build confirm $c-$nn-$np-$wn-$wp[expr {$hold eq "" ? "" : "-held$hold"}][expr {$vdd eq "" ? "" : "-vdd$vdd"}]]
        file mkdir $dir
        set fh [open $dir/pump.sp w]
        if {$hold eq ""} {
            puts $fh [confirm_deck $c $nn $np $wn $wp $iload 1.6 100 0 $vdd]
        } else {
            puts $fh [confirm_deck $c $nn $np $wn $wp 0 $hold 1000 1 $vdd]
        }
        close $fh
        lappend jobs [open "|sh -c {cd $dir && exec ngspice -b pump.sp 2>&1}" r] $trial
    }
    set status 0
    foreach {pipe trial} $jobs {
        set output [read $pipe]
        lassign $trial c nn np wn wp
        if {$hold eq ""} {
            if {[catch {close $pipe}] || ![regexp -line {^vpp = (\S+)$} $output -> vpp]} {
                puts stderr "confirm.tcl: the run of $trial failed"
                set status 1
                continue
            }
            puts [format "%-12s NMOS %2d x %4.1f um  PMOS %2d x %4.1f um  load %s  Vpp %.3f V" $c $nn $wn $np $wp $iload $vpp]
        } else {
            if {[catch {close $pipe}] || ![regexp -line {^delivered_na = (\S+)$} $output -> delivered]} {
                puts stderr "confirm.tcl: the run of $trial failed"
                set status 1
                continue
            }
            puts [format "%-12s NMOS %2d x %4.1f um  PMOS %2d x %4.1f um  VPP held at %s V  delivers %.1f nA" $c $nn $wn $np $wp $hold $delivered]
        }
    }
    exit $status
}

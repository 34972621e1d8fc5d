#!/usr/bin/env tclsh
# Sizing check on a schematic pump of any switch size

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join [file dirname $here] netlist switch.tcl]
source [file join [file dirname $here] bench held.tcl]

# Write the schematic pump with a trial switch of nf_n and nf_p fingers of the given widths
#   Every cell but the switch is the schematic of netlist/.
proc trial_netlist {nf_n nf_p wn wp} {
    set lines [list "* Schematic pump with a trial switch" [switch_subckt $nf_n $nf_p $wn $wp 0.35]]
    foreach cell {mim_unit xc_branch xc_stage xc_pump} {
        lappend lines ".include [file join $::root netlist $cell.spice]"
    }
    join $lines \n
}

# Write a load deck of the trial pump: iload on 10 pF from the ladder at vstart
#   VPP is averaged over the last 5 of its cycles.
proc confirm_deck {corner nf_n nf_p wn wp iload {vstart 1.6} {cycles 100} {vdd ""}} {
    if {$vdd eq ""} { set vdd [dict get $::corners $corner vdd] }
    set lines [list "Sizing check, $corner, $nf_n x $wn um NMOS, $nf_p x $wp um PMOS" [kit_header $corner]]
    lappend lines ".option num_threads=1 abstol=1e-15 reltol=1e-4" [trial_netlist $nf_n $nf_p $wn $wp]
    lappend lines "xdut clk clkb vpp 0 xc_pump" ".param vdd = $vdd vstart = $vstart"
    lappend lines ".param amplitude = {vdd} drive = 0 top = {vstart}"
    lappend lines ".include [file join $::root bench clocks.spice]" ".include [file join $::root bench ladder_xc_pump.spice]"
    lappend lines "cload vpp 0 10p" "iload vpp 0 $iload"
    lappend lines ".tran 10n ${cycles}u uic" ".control" "run"
    lappend lines "meas tran vpp avg v(vpp) from=[expr {$cycles - 5}]u to=${cycles}u" "echo vpp = \$&vpp" ".endc" ".end"
    join $lines \n
}

# Hold VPP of the trial pump at vhold in the held deck, from the ladder, and return the current
#   that it delivers over the last 100 of its cycles
proc confirm_held {dir corner nf_n nf_p wn wp vhold {cycles 1000} {vdd ""}} {
    if {$vdd eq ""} { set vdd [dict get $::corners $corner vdd] }
    file mkdir $dir
    set header [file join $dir header.spice]
    set netlist [file join $dir pump.spice]
    foreach {path text} [list $header [kit_header $corner] $netlist [trial_netlist $nf_n $nf_p $wn $wp]] {
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    use_pump xc_pump
    set run [held_once $dir held [ladder_start] $vdd $vhold 0 [dict create cycles $cycles window 100] \
        $header $netlist 0]
    dict get $run delivered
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
            puts stderr "confirm.tcl: a trial is corner:nf_n:nf_p:wn:wp with a corner of the configurations, not '$arg'"
            exit 2
        }
        lappend trials [list $c $nn $np $wn $wp]
    }

    # Run each trial in its own folder, in a child of its own
    set jobs {}
    foreach trial $trials {
        lassign $trial c nn np wn wp
        set dir [file join $::root build confirm $c-$nn-$np-$wn-$wp[expr {$hold eq "" ? "" : "-held$hold"}][expr {$vdd eq "" ? "" : "-vdd$vdd"}]]
        file mkdir $dir
        if {$hold eq ""} {
            set fh [open $dir/pump.sp w]
            puts $fh [confirm_deck $c $nn $np $wn $wp $iload 1.6 100 $vdd]
            close $fh
            lappend jobs [open "|sh -c {cd $dir && exec ngspice -b pump.sp 2>&1}" r] $trial
        } else {
            set script [list [list source [file normalize [info script]]]]
            lappend script "puts \"delivered_na = \[expr {1e9 * \[confirm_held [list $dir $c $nn $np $wn $wp $hold 1000 $vdd]\]}\]\""
            lappend jobs [open "|[list [info nameofexecutable]] << [list [join $script \n]] 2>@1" r] $trial
        }
    }

    # Print each trial's figure
    set status 0
    foreach {pipe trial} $jobs {
        set output [read $pipe]
        lassign $trial c nn np wn wp
        set figure [expr {$hold eq "" ? "vpp" : "delivered_na"}]
        if {[catch {close $pipe}] || ![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            puts stderr "confirm.tcl: the run of $trial failed: [string trim $output]"
            set status 1
            continue
        }
        if {$hold eq ""} {
            puts [format "%-12s NMOS %2d x %4.1f um  PMOS %2d x %4.1f um  load %s  Vpp %.3f V" $c $nn $wn $np $wp $iload $value]
        } else {
            puts [format "%-12s NMOS %2d x %4.1f um  PMOS %2d x %4.1f um  VPP held at %s V  delivers %.1f nA" $c $nn $wn $np $wp $hold $value]
        }
    }
    exit $status
}

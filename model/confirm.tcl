#!/usr/bin/env tclsh
# Sizing check on a schematic pump of any switch size

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]

# Write a six-stage pump deck with nf_n and nf_p fingers of the given widths
#   Every node starts at its share of vstart and each branch at the level its clock gives.
proc confirm_deck {corner nf_n nf_p wn wp iload {vstart 1.6} {cycles 100}} {
    set vdd [dict get $::corners $corner vdd]
    set lines [list "Sizing check, $corner, $nf_n x $wn um NMOS, $nf_p x $wp um PMOS" [kit_header $corner]]
    lappend lines ".option num_threads=1 abstol=1e-15 reltol=1e-4"
    lappend lines ".subckt trial_switch in out a b"
    for {set i 1} {$i <= $nf_n} {incr i} {
        lappend lines "XM1_$i a b in in sky130_fd_pr__nfet_01v8_lvt w=$wn l=0.35"
        lappend lines "XM2_$i b a in in sky130_fd_pr__nfet_01v8_lvt w=$wn l=0.35"
    }
    for {set i 1} {$i <= $nf_p} {incr i} {
        lappend lines "XM3_$i a b out out sky130_fd_pr__pfet_01v8_lvt w=$wp l=0.35"
        lappend lines "XM4_$i b a out out sky130_fd_pr__pfet_01v8_lvt w=$wp l=0.35"
    }
    lappend lines ".ends trial_switch" ".subckt trial_branch top bot"
    for {set i 1} {$i <= 4} {incr i} {
        lappend lines "XC$i top bot sky130_fd_pr__cap_mim_m3_1 w=25 l=25"
    }
    lappend lines ".ends trial_branch"
    set nodes {0 n1 n2 n3 n4 n5 vpp}
    set swing [expr {0.93 * $vdd}]
    set step [expr {$vstart / 6.0}]
    set ic {}
    for {set k 1} {$k <= 6} {incr k} {
        set in [lindex $nodes [expr {$k - 1}]]
        set out [lindex $nodes $k]
        lassign [expr {$k % 2 ? {clk clkb} : {clkb clk}}] clock_a clock_b
        lappend lines "xs$k $in $out a$k b$k trial_switch" "xca$k a$k $clock_a trial_branch" \
            "xcb$k b$k $clock_b trial_branch"
        set low [expr {($k - 1) * $step}]
        set high [expr {$low + $swing}]
        lappend ic [format "v(a%d)=%.4f v(b%d)=%.4f v(%s)=%.4f" $k [expr {$k % 2 ? $low : $high}] \
            $k [expr {$k % 2 ? $high : $low}] $out [expr {$k * $step}]]
    }
    set half [expr {$vdd / 2.0}]
    lappend lines "vclk clk 0 pulse(-$half $half 0 20n 20n 480n 1u)"
    lappend lines "vclkb clkb 0 pulse($half -$half 0 20n 20n 480n 1u)"
    lappend lines "cload vpp 0 10p" "iload vpp 0 $iload" ".ic [join $ic]"
    lappend lines ".tran 10n ${cycles}u uic" ".control" "run"
    lappend lines "meas tran vpp avg v(vpp) from=[expr {$cycles - 5}]u to=${cycles}u" "echo vpp = \$&vpp" ".endc" ".end"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Read trial sizes as corner:nf_n:nf_p:wn:wp and run them side by side
    set iload 110n
    set trials {}
    foreach arg $argv {
        if {[regexp {^iload=(\S+)$} $arg -> iload]} { continue }
        if {![regexp {^(tt|ss_cold|ff_hot):(\d+):(\d+):([0-9.]+):([0-9.]+)$} $arg -> c nn np wn wp]} {
            puts stderr "confirm.tcl: a trial is corner:nf_n:nf_p:wn:wp, not '$arg'"
            exit 2
        }
        lappend trials [list $c $nn $np $wn $wp]
    }
    set jobs {}
    foreach trial $trials {
        lassign $trial c nn np wn wp
        set dir [file join build confirm $c-$nn-$np-$wn-$wp]
        file mkdir $dir
        set fh [open $dir/pump.sp w]
        puts $fh [confirm_deck $c $nn $np $wn $wp $iload]
        close $fh
        lappend jobs [open "|sh -c {cd $dir && exec ngspice -b pump.sp 2>&1}" r] $trial
    }
    set status 0
    foreach {pipe trial} $jobs {
        set output [read $pipe]
        if {[catch {close $pipe}] || ![regexp -line {^vpp = (\S+)$} $output -> vpp]} {
            puts stderr "confirm.tcl: the run of $trial failed"
            set status 1
            continue
        }
        lassign $trial c nn np wn wp
        puts [format "%-8s NMOS %2d x %4.1f um  PMOS %2d x %4.1f um  load %s  Vpp %.3f V" $c $nn $wn $np $wp $iload $vpp]
    }
    exit $status
}

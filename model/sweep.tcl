#!/usr/bin/env tclsh
# Switch sweeps and branch coupling at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source model/corners.tcl

# Read the extracted cells that the benches include
set cells {xc_switch xc_branch}
foreach cell $cells {
    if {![file readable build/extracted/$cell.spice]} {
        puts stderr "sweep.tcl: build/extracted/$cell.spice is missing (run 'signoff extract signoff/xc_pump.toml $cell')"
        exit 1
    }
}

# Start the two benches of every corner, one run folder per corner
set jobs {}
foreach corner [dict keys $::corners] {
    set dir build/model/$corner
    file delete -force $dir
    file mkdir $dir
    set fh [open $dir/corner.spice w]
    puts $fh [kit_header $corner]
    foreach cell $cells {
        puts $fh ".include [file join $root build extracted $cell.spice]"
    }
    close $fh
    foreach bench {switch_dc alpha} {
        file copy bench/$bench.sp $dir/$bench.sp
        puts "sweep.tcl: running $bench at $corner"
        set pipe [open "|sh -c {cd $dir && exec ngspice -b $bench.sp > $bench.out 2>&1}" r]
        lappend jobs $pipe "$bench at $corner"
    }
}

# Wait for every run and report its failure
set failed 0
foreach {pipe what} $jobs {
    read $pipe
    if {[catch {close $pipe} message]} {
        puts stderr "sweep.tcl: $what failed: $message"
        set failed 1
    }
}

# Keep the data lines of each sweep, refusing a run that printed an error
foreach corner [dict keys $::corners] {
    set dir build/model/$corner
    foreach bench {switch_dc alpha} {
        set fh [open $dir/$bench.out r]
        set text [read $fh]
        close $fh
        if {[regexp -line {^.*(Error|error:).*$} $text line]} {
            puts stderr "sweep.tcl: $bench at $corner printed an error: $line"
            set failed 1
        }
    }
    set data [open $dir/switch_dc.dat w]
    set fh [open $dir/switch_dc.out r]
    while {[gets $fh line] >= 0} {
        if {[regexp {^(nmos|pmos) } $line]} { puts $data $line }
    }
    close $fh
    close $data
}
exit $failed

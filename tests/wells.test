# Wells and rings check tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch wells]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Run the check and return its exit status and output
proc check {args} {
    set status [catch {exec $::python layout/check_wells_rings.py {*}$args 2>@1} output]
    return [list $status $output]
}

# Draw a test layout from tests/cases into the scratch folder
proc draw_case {name} {
    lassign [run_magic tests/cases/$name.tcl CASE_OUT $::dir] status output
    if {$status} { error $output }
}

test wells-clean-array {a clean array with its ring passes} -body {
    lassign [check build/gds/xc_branch.gds build/mag/xc_branch.rings] status output
    list $status [string match "*PASS xc_branch*" $output]
} -result {0 1}

test wells-clean-switch {the switch cell's nfets lie in deep n-well and both rings close} -body {
    lassign [check build/gds/xc_switch.gds build/leaf/xc_switch.rings] status output
    list $status [string match "*18 nfet gate(s), 2 listed ring(s)*" $output]
} -result {0 1}

test wells-ring-gap {a ring with a gap of one grid unit fails} -body {
    draw_case ring_gap
    lassign [check $dir/ring_gap.gds $dir/ring_gap.rings] status output
    list $status [string match "*ring ring_gap_sub is not closed: 1 gap(s), first at (5.000, -1.500)*" $output]
} -result {1 1}

test wells-ring-missing {a layout missing a listed ring fails} -body {
    lassign [check build/gds/xc_branch.gds tests/cases/branch_extra.rings] status output
    list $status [string match "*ring xc_branch_ghost is missing from the layout*" $output] \
        [string match "*xc_branch_sub*" $output]
} -result {1 1 0}

test wells-nfet-outside {an nfet outside deep n-well fails} -body {
    draw_case nfet_bare
    lassign [check $dir/nfet_bare.gds $dir/nfet_bare.rings] status output
    list $status [string match "*nfet at (2.800, 2.000) lies outside deep n-well*" $output]
} -result {1 1}

test wells-missing-layout {a missing layout fails with a clear message} -body {
    lassign [check $dir/absent.gds build/mag/xc_branch.rings] status output
    list $status [string match "*cannot read layout*absent.gds*" $output]
} -result {1 1}

test wells-missing-rings {a missing ring list fails with a clear message} -body {
    lassign [check build/gds/xc_branch.gds $dir/absent.rings] status output
    list $status [string match "*cannot read ring list*absent.rings*" $output]
} -result {1 1}

test wells-garbled-rings {a garbled ring list fails with a clear message} -body {
    lassign [check build/gds/xc_branch.gds tests/cases/garbled.rings] status output
    list $status [string match "*garbled.rings line 2 is garbled*" $output]
} -result {1 1}

test wells-empty-rings {a ring list with no ring fails} -body {
    set path [file join $dir empty.rings]
    set fh [open $path w]
    puts $fh "# nothing"
    close $fh
    lassign [check build/gds/xc_branch.gds $path] status output
    list $status [string match "*lists no ring*" $output]
} -result {1 1}

test wells-garbled-layout {a file that is not GDS fails with a clear message} -body {
    lassign [check tests/cases/garbled.rings build/mag/xc_branch.rings] status output
    list $status [string match "*cannot read layout*" $output]
} -result {1 1}

cleanupTests

# Generated leaf cell tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch layout]

foreach cell {xc_switch mim_unit sd_diode vpp_monitor} {
    test layout-generated-$cell "the committed $cell is what its generator draws" -body {
        lassign [run_magic layout/$cell.tcl MAG_OUT $dir] status output
        if {$status} { error $output }
        expr {[mag_body mag/$cell.mag] eq [mag_body [file join $dir $cell.mag]]}
    } -result 1
}

test layout-ports-labelled {every port of the generated cells is labelled in the top cell} -body {
    set missing {}
    foreach {cell ports} {xc_switch {in out a b vss} mim_unit {top bot vss} sd_diode {in out vss} \
            vpp_monitor {vpp vload vss}} {
        set text [slurp mag/$cell.mag]
        foreach port $ports {
            if {![regexp "\nrlabel metal\\d( \\S+){5} $port\nport \\d+ " $text]} { lappend missing $cell:$port }
        }
    }
    set missing
} -result {}

cleanupTests

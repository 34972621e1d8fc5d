# Generated leaf cell tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch layout]

foreach cell {xc_switch mim_unit sd_diode vpp_monitor xc_switch_13m56} {
    test layout-generated-$cell "the committed $cell is what its generator draws" -body {
        lassign [run_magic layout/$cell.tcl MAG_OUT $dir] status output
        if {$status} { error $output }
        expr {[mag_body mag/$cell.mag] eq [mag_body [file join $dir $cell.mag]]}
    } -result 1
}

test layout-ports-labelled {every port of the generated cells is labelled in the top cell} -body {
    set missing {}
    foreach {cell ports} {xc_switch {in out a b vss} mim_unit {top bot vss} sd_diode {in out vss} \
            vpp_monitor {vpp vload vss} xc_switch_13m56 {in out a b vss}} {
        set text [slurp mag/$cell.mag]
        foreach port $ports {
            if {![regexp "\nrlabel metal\\d( \\S+){5} $port\nport \\d+ " $text]} { lappend missing $cell:$port }
        }
    }
    set missing
} -result {}

# Draw one guard ring with the tile procedures in a child interpreter, recording each layer painted
proc ring_layers {args} {
    set child [interp create]
    $child eval [list source [file join $::root layout tiles.tcl]]
    $child eval {proc rect {layer args} { lappend ::painted $layer }}
    set status [catch {$child eval [list draw_guard_ring ring {*}$args]} message]
    if {$status} {
        interp delete $child
        error $message
    }
    set result [list [lsort -unique [$child eval {set ::painted}]] [$child eval {set ::rings}]]
    interp delete $child
    return $result
}

test layout-ring-default {a substrate ring has p+ taps on li and metal 1 by default} -body {
    ring_layers ptap vss {0 0 4 4} 1.0
} -result {{li m1 mcon psc psd} {{ring ptap vss -1.500 -1.500 5.500 5.500 0.5}}}

test layout-ring-5v {a 5 V n-well ring on li alone takes its taps and metals as arguments} -body {
    ring_layers ntap vpp {0 0 4 4} 0.0 2.0 -taps {mvnsd mvnsc} -metals li
} -result {{li mvnsc mvnsd nwell} {{ring ntap vpp -1.250 -1.250 5.250 5.250 0.5}}}

test layout-ring-unknown-option {a ring refuses an option it does not know} -body {
    ring_layers ptap vss {0 0 4 4} 1.0 2.0 -metal li
} -returnCodes error -result "draw_guard_ring: unknown option '-metal' (use -taps, -well, -metals or -tap_width)"

cleanupTests

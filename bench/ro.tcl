# Output resistance from held points

# Output resistance from two held points on either side of the load current
proc ro_from_points {vlow ilow vhigh ihigh iload} {
    if {!($ilow > $iload && $ihigh < $iload)} {
        error [format "held: the points at %.4f V and %.4f V deliver %.4g nA and %.4g nA, which do not lie on either side of %.4g nA" \
            $vlow $vhigh [expr {1e9 * $ilow}] [expr {1e9 * $ihigh}] [expr {1e9 * $iload}]]
    }
    expr {($vhigh - $vlow) / ($ilow - $ihigh)}
}

# Run the two recorded held points about the load current of 100 nA and print the output
#   resistance between them, the held level that delivers the load, and whether both points
#   were settled and on either side of the load
#   A failure is printed as ro_valid = 0 with its reason on the error stream, and leaves the
#   other figures of the bench standing, so that a planted fault is judged by them and not by a
#   crash.
proc print_ro_points {warm dir corner vdd header netlist flat} {
    if {[catch {
        if {![dict exists $warm ro $corner]} { error "held: no output resistance points are recorded for $corner" }
        lassign [dict get $warm ro $corner] vlow vhigh
        set low [held_run $dir ro_low $warm $corner 0 $vdd $vlow 1e-7 $header $netlist $flat]
        set high [held_run $dir ro_high $warm $corner 0 $vdd $vhigh 1e-7 $header $netlist $flat]
        print_held ro_low_ $low
        print_held ro_high_ $high
        foreach run [list $low $high] {
            set reason [unsettled_reason $run]
            if {$reason ne ""} { error "held: an output resistance point: $reason" }
        }
        set ilow [dict get $low delivered]
        set ro [ro_from_points $vlow $ilow $vhigh [dict get $high delivered] 1e-7]
        puts [format "ro_mohm = %.6g" [expr {$ro / 1e6}]]
        puts [format "vpp_100na = %.6g" [expr {$vlow + $ro * ($ilow - 1e-7)}]]
    } message]} {
        puts stderr $message
        puts "ro_valid = 0"
    } else {
        puts "ro_valid = 1"
    }
}

# Output resistance from held points

# Output resistance from two held points on either side of the load current
proc ro_from_points {vlow ilow vhigh ihigh iload} {
    if {!($ilow > $iload && $ihigh < $iload)} {
        error [format "held: the points at %.4f V and %.4f V deliver %.4g nA and %.4g nA, which do not lie on either side of %.4g nA" \
            $vlow $vhigh [expr {1e9 * $ilow}] [expr {1e9 * $ihigh}] [expr {1e9 * $iload}]]
    }
    expr {($vhigh - $vlow) / ($ilow - $ihigh)}
}

# Say why the recorded points cannot enclose the load current, from the loaded run that came
#   before them, or nothing
#   A loaded VPP that fell over the run's last 20 cycles (drift_mv below 0) and ended below the
#   lower point had less than the load delivered at its end level. A pump delivers less as VPP
#   rises, so both points, which lie above that level, deliver less than the load too, and their
#   two held runs would only print ro_valid = 0 after them. A planted fault that starves the pump
#   ends here.
proc ro_points_out_of_reach {vpp drift_mv vlow} {
    foreach {name value} [list vpp $vpp drift_mv $drift_mv "lower point" $vlow] {
        if {![string is double -strict $value]} {
            error "held: the loaded run's $name is not a number: '$value'"
        }
    }
    if {$drift_mv < 0 && $vpp < $vlow} {
        return [format "held: the loaded VPP ended at %.4f V, below the lower point at %.4f V, and fell by %.4g mV over its last 20 cycles, so neither point delivers the load" \
            $vpp $vlow [expr {-$drift_mv}]]
    }
    return ""
}

# Run the two recorded held points about the load current of 100 nA and print the output
#   resistance between them, the held level that delivers the load, and whether both points
#   were settled and on either side of the load
#   A failure is printed as ro_valid = 0 with its reason on the error stream, and leaves the
#   other figures of the bench standing, so that a planted fault is judged by them and not by a
#   crash. Where the loaded run's figures are given (a dict of vpp and drift_mv), points that
#   they show out of reach are not run.
proc print_ro_points {warm dir corner vdd header netlist flat {loaded {}}} {
    if {[catch {
        if {![dict exists $warm ro $corner]} { error "held: no output resistance points are recorded for $corner" }
        lassign [dict get $warm ro $corner] vlow vhigh
        if {[llength $loaded]} {
            foreach name {vpp drift_mv} {
                if {![dict exists $loaded $name]} { error "held: the loaded run printed no $name" }
            }
            set reason [ro_points_out_of_reach [dict get $loaded vpp] [dict get $loaded drift_mv] $vlow]
            if {$reason ne ""} { error $reason }
        }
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

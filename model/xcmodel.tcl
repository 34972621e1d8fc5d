# Cross-coupled pump model, equation (13)

set ::pi [expr {acos(-1.0)}]
set ::ipp_floor 1e-18

# Build the model of one corner for given NMOS and PMOS widths in um
#   The node capacitance is the wiring's plus the devices', which scales with the summed
#   switch width from the drawn size.
proc pump_model {entry wn wp {vdd 0.4} {steps 6} {frequency 1e6} {drive trapezoid} {edge 20e-9}} {
    set drawn [expr {[dict get $entry wn] + [dict get $entry wp]}]
    set cwire [dict get $entry cwire]
    set cnode [expr {$cwire + ([dict get $entry cnode] - $cwire) * ($wn + $wp) / $drawn}]
    set cbranch [dict get $entry cbranch]
    return [dict create nmos [dict get $entry nmos] pmos [dict get $entry pmos] wn $wn wp $wp \
        cbranch $cbranch alpha [expr {$cbranch / ($cbranch + $cnode)}] \
        vdd $vdd steps $steps frequency $frequency drive $drive edge $edge]
}

# Subthreshold current of one device, zero for a drain voltage of zero or less
proc device_current {device width vgs vds} {
    if {$vds <= 0} { return 0.0 }
    set vt [dict get $device vt]
    return [expr {[dict get $device is0] * $width * exp($vgs / $vt) \
        * exp($vds * [dict get $device inv_eta] / $vt) * (1.0 - exp(-$vds / $vt))}]
}

# Peak current of the PMOS and NMOS in series for a gate drive vg and a total drop vd
#   Return the current and the drop across the NMOS and across the PMOS. The bisection writes
#   device_current out with its constants taken once, because the sizing search calls it
#   millions of times.
proc pair_current {model vg vd} {
    if {$vd <= 0} { return [list 0.0 0.0 0.0] }
    dict with model {
        set kn [expr {[dict get $nmos is0] * $wn * exp($vg / [dict get $nmos vt])}]
        set kp [expr {[dict get $pmos is0] * $wp * exp($vg / [dict get $pmos vt])}]
        set vtn [dict get $nmos vt]
        set vtp [dict get $pmos vt]
        set dn [expr {[dict get $nmos inv_eta] / $vtn}]
        set dp [expr {[dict get $pmos inv_eta] / $vtp}]
    }
    set low 0.0
    set high $vd
    for {set i 0} {$i < 50} {incr i} {
        set vn [expr {($low + $high) / 2.0}]
        set vp [expr {$vd - $vn}]
        if {$kn * exp($vn * $dn) * (1.0 - exp(-$vn / $vtn)) < $kp * exp($vp * $dp) * (1.0 - exp(-$vp / $vtp))} {
            set low $vn
        } else {
            set high $vn
        }
    }
    set vn [expr {($low + $high) / 2.0}]
    set current [device_current [dict get $model nmos] [dict get $model wn] $vg $vn]
    return [list $current $vn [expr {$vd - $vn}]]
}

# Voltages of equations (1) and (6) at an output current: gate drive and peak drop
proc drive_and_drop {model vpp ipp} {
    set ripple [expr {2.0 * $ipp / ([dict get $model frequency] * 2.0 * [dict get $model cbranch])}]
    set swing [expr {[dict get $model alpha] * [dict get $model vdd]}]
    return [list [expr {$swing - $ripple}] [expr {$swing - $ripple - $vpp / [dict get $model steps]}]]
}

# Conduction angle: equation (3) for a sine, pi where the switch conducts all the half cycle
#   A trapezoidal clock holds its peak over the whole half cycle but its two edges, so the
#   switch conducts over that flat part. acos(1 - x) is taken as 2 asin(sqrt(x/2)), which keeps
#   its precision for small x.
proc conduction_angle {model ipp vd} {
    if {[dict get $model drive] eq "trapezoid"} {
        return [expr {$::pi * (1.0 - 2.0 * [dict get $model edge] * [dict get $model frequency])}]
    }
    set stage_c [expr {2.0 * [dict get $model cbranch]}]
    set x [expr {2.0 * $ipp / ([dict get $model frequency] * $stage_c * $vd)}]
    if {$x >= 2.0} { return $::pi }
    if {$x <= 0.0} { return 0.0 }
    return [expr {2.0 * asin(sqrt($x / 2.0))}]
}

# Right-hand side of equation (13) at a trial output current
proc model_current {model vpp ipp} {
    lassign [drive_and_drop $model $vpp $ipp] vg vd
    if {$vd <= 0} { return 0.0 }
    set gamma [conduction_angle $model $ipp $vd]
    lassign [pair_current $model $vg $vd] peak
    return [expr {2.0 * $gamma / $::pi * $peak}]
}

# Solve equation (13) for the output current at vpp
#   Ipp = 0 is always a root, so bisect on a log scale between a floor far below the answer,
#   where the right-hand side must exceed Ipp, and the current at which Vd falls to zero.
proc solve_ipp {model vpp} {
    lassign [drive_and_drop $model $vpp $::ipp_floor] vg vd
    if {$vd <= 0} { return 0.0 }
    if {[model_current $model $vpp $::ipp_floor] <= $::ipp_floor} {
        error "solve_ipp: the answer at Vpp = $vpp V lies below the floor of $::ipp_floor A"
    }
    set swing [expr {[dict get $model alpha] * [dict get $model vdd] - $vpp / [dict get $model steps]}]
    set high [expr {$swing * [dict get $model frequency] * [dict get $model cbranch]}]
    set low $::ipp_floor
    for {set i 0} {$i < 200 && $high / $low > 1.0 + 1e-7} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[model_current $model $vpp $mid] > $mid} { set low $mid } else { set high $mid }
    }
    return [expr {sqrt($low * $high)}]
}

# Output voltage at which the pump delivers ipp, by bisection on Vpp
proc solve_vpp {model ipp} {
    set low 0.0
    set high [expr {[dict get $model steps] * [dict get $model alpha] * [dict get $model vdd]}]
    if {[solve_ipp $model $low] < $ipp} { return 0.0 }
    for {set i 0} {$i < 30} {incr i} {
        set mid [expr {($low + $high) / 2.0}]
        if {[solve_ipp $model $mid] > $ipp} { set low $mid } else { set high $mid }
    }
    return [expr {($low + $high) / 2.0}]
}

# Short-circuit current, output resistance at vpp, and Voc = Ro Isc
proc pump_figures {model vpp {step 0.01}} {
    set isc [solve_ipp $model 0.0]
    set i1 [solve_ipp $model [expr {$vpp - $step}]]
    set i2 [solve_ipp $model [expr {$vpp + $step}]]
    if {$i1 <= $i2} {
        error "pump_figures: the current does not fall with Vpp at $vpp V"
    }
    set ro [expr {2.0 * $step / ($i1 - $i2)}]
    return [dict create isc $isc ro $ro voc [expr {$ro * $isc}]]
}

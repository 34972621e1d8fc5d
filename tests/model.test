# Model tests: fit, equation (13) solver and sizing

source [file join [file dirname [info script]] common.tcl]
source model/extract.tcl
source model/xcmodel.tcl
source model/size.tcl

set dir [scratch model]

# A corner of equal, simple devices with no node capacitance
proc simple_entry {{is0 1e-12} {inv_eta 0.0}} {
    set device [dict create is0 $is0 vt 0.04 inv_eta $inv_eta]
    return [dict create nmos $device pmos $device wn 1.0 wp 1.0 cbranch 5e-12 cnode 0.0 cwire 0.0]
}

# Fit of known parameters

test model-fit-recovers {the fit recovers Is0, eta and VT of a synthetic sweep} -body {
    set result {}
    foreach device {nmos pmos} {
        set fit [fit_device [read_sweep tests/cases/synthetic_sweep.dat $device] 80]
        lappend result [format "%.4e %.4f %.4f %.4f" [dict get $fit is0] [dict get $fit vt] \
            [dict get $fit inv_eta] [dict get $fit rms]]
    }
    set result
} -result {{2.0000e-14 0.0350 0.0500 0.0000} {5.0000e-13 0.0450 0.1000 0.0000}}

test model-fit-missing-file {a missing sweep file fails with a clear message} -body {
    read_sweep $dir/absent.dat nmos
} -returnCodes error -match glob -result "extract: cannot read sweep file *absent.dat"

test model-fit-garbled-line {a garbled line fails with its line number} -body {
    read_sweep tests/cases/sweep_garbled.dat nmos
} -returnCodes error -match glob -result "*sweep_garbled.dat line 22 has a value that is not a number*"

test model-fit-too-few {a sweep with too few points in the window fails} -body {
    fit_device [read_sweep tests/cases/sweep_few.dat nmos] 80
} -returnCodes error -result "extract: only 5 points lie in the fit window, at least 12 are needed"

test model-fit-negative-current {a current that is not positive in the window fails} -body {
    fit_device [read_sweep tests/cases/sweep_negative.dat nmos] 80
} -returnCodes error -match glob -result "extract: a current in the fit window is not positive*"

test model-fit-unknown-device {a line naming an unknown device fails} -body {
    set path [file join $dir unknown.dat]
    set fh [open $path w]
    puts $fh "jfet 0.1 0.1 1e-9"
    close $fh
    read_sweep $path nmos
} -returnCodes error -match glob -result "*names an unknown device 'jfet'"

# Solver against a hand calculation
#   With equal devices, alpha of 1 and a trapezoid, equation (13) at Vpp = 1.2 V reads
#   Ipp = 1.92 Is0 exp((0.4 - Ipp/(f Cb))/VT) (1 - exp(-(0.2 - Ipp/(f Cb))/(2 VT))),
#   where 1.92 = 2 (1 - 2 f tedge) and each device takes half of Vd. Iterated by hand from
#   Ipp = 0, it settles at 32.7 nA.

test model-hand-point {the solver matches the hand calculation at Vpp = 1.2 V} -body {
    set model [pump_model [simple_entry] 1.0 1.0]
    set hand 0.0
    for {set i 0} {$i < 60} {incr i} {
        set ripple [expr {$hand / (1e6 * 5e-12)}]
        set hand [expr {1.92 * 1e-12 * exp((0.4 - $ripple) / 0.04) * (1 - exp(-(0.2 - $ripple) / 0.08))}]
    }
    set solved [solve_ipp $model 1.2]
    list [format %.1f [expr {1e9 * $hand}]] [expr {abs($solved / $hand - 1) < 0.005}]
} -result {32.7 1}

test model-sine-angle {the sine drive uses equation (3)} -body {
    set model [dict replace [pump_model [simple_entry] 1.0 1.0] drive sine]
    # x = 2 Ipp / (f C Vd) = 2 * 10n / (1e6 * 10p * 0.1) = 0.02, acos(0.98) = 0.20033
    format %.5f [conduction_angle $model 10e-9 0.1]
} -result 0.20033

# Limits of the solver

test model-vd-zero {at Vd of zero the current is zero} -body {
    solve_ipp [pump_model [simple_entry] 1.0 1.0] 2.4
} -result 0.0

test model-vd-just-above {just below the open-circuit point the current is small and positive} -body {
    set ipp [solve_ipp [pump_model [simple_entry] 1.0 1.0] 2.3994]
    list [expr {$ipp > 0}] [expr {$ipp < 1e-9}]
} -result {1 1}

test model-above-open-circuit {above the open-circuit point the current is zero} -body {
    solve_ipp [pump_model [simple_entry] 1.0 1.0] 3.0
} -result 0.0

test model-acos-below {an acos argument just below -1 is full conduction} -body {
    set model [dict replace [pump_model [simple_entry] 1.0 1.0] drive sine]
    # x = 2 Ipp / (f C Vd) with C = 10 pF and Vd = 0.1 V: x = 2.0001 at Ipp = 1.00005 uA
    expr {[conduction_angle $model 1.00005e-6 0.1] == acos(-1)}
} -result 1

test model-acos-above {an acos argument just above -1 is just under pi} -body {
    set model [dict replace [pump_model [simple_entry] 1.0 1.0] drive sine]
    set gamma [conduction_angle $model 0.99995e-6 0.1]
    list [expr {$gamma < acos(-1)}] [expr {$gamma > acos(-1) - 0.02}]
} -result {1 1}

test model-full-conduction-at-zero {at Vpp = 0 the sine solver passes through full conduction} -body {
    # A strong switch drives Ipp into the range where the acos argument is below -1
    set model [dict replace [pump_model [simple_entry 1e-6] 1.0 1.0] drive sine]
    set ipp [solve_ipp $model 0.0]
    lassign [drive_and_drop $model 0.0 $ipp] vg vd
    list [expr {$vd > 0}] [expr {2.0 * $ipp / (1e6 * 10e-12 * $vd) > 2.0}]
} -result {1 1}

test model-near-floor {an answer just above the floor is found} -body {
    set ipp [solve_ipp [pump_model [simple_entry 1e-21] 1.0 1.0] 1.2]
    list [expr {$ipp > $::ipp_floor}] [expr {$ipp < 1e-15}]
} -result {1 1}

test model-below-floor {an answer below the floor is an error, not zero} -body {
    solve_ipp [pump_model [simple_entry 1e-40] 1.0 1.0] 1.2
} -returnCodes error -match glob -result "solve_ipp: the answer at Vpp = 1.2 V lies below the floor*"

# Picks between devices and corners, in both orders

test model-weak-nmos {the weaker NMOS takes the larger share of Vd} -body {
    set entry [dict replace [simple_entry] nmos {is0 1e-13 vt 0.04 inv_eta 0.0}]
    lassign [pair_current [pump_model $entry 1.0 1.0] 0.4 0.1] current vn vp
    expr {$vn > $vp}
} -result 1

test model-weak-pmos {the weaker PMOS takes the larger share of Vd} -body {
    set entry [dict replace [simple_entry] pmos {is0 1e-13 vt 0.04 inv_eta 0.0}]
    lassign [pair_current [pump_model $entry 1.0 1.0] 0.4 0.1] current vn vp
    expr {$vp > $vn}
} -result 1

test model-worst-corner-first {the worst margin is the least, when it comes first} -body {
    format %.2f [worst_margin {a {least 55e-9} b {least 220e-9}}]
} -result -0.50

test model-worst-corner-last {the worst margin is the least, when it comes last} -body {
    format %.2f [worst_margin {a {least 220e-9} b {least 55e-9}}]
} -result -0.50

test model-sizing-worst-corner-first {the sizing meets the weaker corner, when it comes first} -body {
    dict set ::target fingers_max 12
    lassign [choose_size [dict create b [simple_entry 2e-13] a [simple_entry 3e-13]]] status nn np
    dict set ::target fingers_max 40
    list $status $nn $np
} -result {met 4 4}

test model-sizing-worst-corner-last {the sizing meets the weaker corner, when it comes last} -body {
    dict set ::target fingers_max 12
    lassign [choose_size [dict create a [simple_entry 3e-13] b [simple_entry 2e-13]]] status nn np
    dict set ::target fingers_max 40
    list $status $nn $np
} -result {met 4 4}

test model-sizing-smallest {no narrower sizing meets the target} -body {
    set params [dict create a [simple_entry 3e-13] b [simple_entry 2e-13]]
    list [expr {[worst_margin [evaluate $params 40 40]] >= 0}] \
        [expr {[worst_margin [evaluate $params 20 40]] < 0}] [expr {[worst_margin [evaluate $params 40 20]] < 0}]
} -result {1 1 1}

test model-sizing-weak-nmos {the sizing widens a weaker NMOS} -body {
    dict set ::target fingers_max 12
    set entry [dict replace [simple_entry 2e-12] nmos {is0 2e-13 vt 0.04 inv_eta 0.0}]
    lassign [choose_size [dict create c $entry]] status nn np
    dict set ::target fingers_max 40
    list $status $nn $np
} -result {met 4 2}

test model-sizing-weak-pmos {the sizing widens a weaker PMOS} -body {
    dict set ::target fingers_max 12
    set entry [dict replace [simple_entry 2e-12] pmos {is0 2e-13 vt 0.04 inv_eta 0.0}]
    lassign [choose_size [dict create c $entry]] status nn np
    dict set ::target fingers_max 40
    list $status $nn $np
} -result {met 2 4}

# Schematic check of a sizing

source model/confirm.tcl

# Corner table read from the configurations

test model-corners-configured {the corner table read from the configurations is the one the model has always used} -body {
    set former {
        tt           {process tt res nom cap nom temp 27  vdd 0.4}
        ss_cold      {process ss res low cap low temp -20 vdd 0.4}
        ff_hot       {process ff res low cap low temp 85  vdd 0.4}
        ss_cold_high {process ss res high cap high temp -20 vdd 0.4}
        ff_hot_high  {process ff res high cap high temp 85 vdd 0.4}
        ss_hot       {process ss res low cap low temp 85  vdd 0.4}
        ff_cold      {process ff res low cap low temp -20 vdd 0.4}
        sf_cold      {process sf res low cap low temp -20 vdd 0.4}
        sf_room      {process sf res low cap low temp 27  vdd 0.4}
        sf_hot       {process sf res low cap low temp 85  vdd 0.4}
        fs_cold      {process fs res low cap low temp -20 vdd 0.4}
        fs_room      {process fs res low cap low temp 27  vdd 0.4}
        fs_hot       {process fs res low cap low temp 85  vdd 0.4}
    }
    set differ {}
    foreach {name values} $former wanted [dict keys $::corners] {
        if {$name ne $wanted} { lappend differ "$name stands where $wanted does" }
        foreach {key value} $values {
            if {[dict get $::corners $name $key] != $value} { lappend differ "$name $key" }
        }
        if {[dict keys [dict get $::corners $name]] ne [dict keys $values]} { lappend differ "$name keys" }
    }
    list [dict size $::corners] $differ
} -result {13 {}}

test model-corners-params-order {model/params.tcl holds the corners in the order of the table} -body {
    source model/params.tcl
    expr {[dict keys $::params] eq [dict keys $::corners]}
} -result 1

test model-corners-order-short {an order that leaves out a corner of the configuration fails} -body {
    corner_table [read_configuration signoff/crossings.toml] [lrange $::corner_order 0 end-1]
} -returnCodes error -result "config: the configuration holds the corner fs_hot, which the order leaves out"

test model-corners-order-unknown {an order that names a corner the configuration lacks fails} -body {
    corner_table [read_configuration signoff/crossings.toml] [concat $::corner_order nokit_cold]
} -returnCodes error -result "config: the order names the corner nokit_cold, which the configuration does not hold"

test model-kit-header-unknown {the kit header of a corner that the configuration lacks fails} -body {
    kit_header nokit_cold
} -returnCodes error -result "corners: signoff/crossings.toml holds no corner 'nokit_cold'"

test model-kit-header-passives {the kit header takes the passives and temperature of the configuration} -body {
    set header [kit_header ss_cold_high]
    list [regexp -line {parameters_fet_ss\.spice$} $header] [regexp -line {parameters_res_high\.spice$} $header] \
        [regexp -line {parameters_cap_high\.spice$} $header] [regexp -line {^\.temp -20$} $header] \
        [regexp -line {parameters_res_nom\.spice$} [kit_header tt]]
} -result {1 1 1 1 1}

test model-confirm-unknown-corner {a trial at a corner that the configurations do not hold fails} -body {
    set status [catch {exec tclsh model/confirm.tcl nokit_cold:8:4:10:10 2>@1} output]
    list $status [string match "*with a corner of the configurations, not 'nokit_cold:8:4:10:10'*" $output]
} -result {1 1}

test model-confirm-trial-netlist {a trial pump is the schematic with the trial switch in place of xc_switch} -body {
    set text [trial_netlist 8 3 10 7.5]
    set included {}
    foreach {- path} [regexp -all -inline -line {^\.include (\S+)$} $text] { lappend included [file tail $path] }
    list $included [regexp -all -line {^XM1_\d+ a b in in \S+ w=10 l=0.35$} $text] \
        [regexp -all -line {^XM4_\d+ b a out out \S+ w=7.5 l=0.35$} $text]
} -result {{mim_unit.spice xc_branch.spice xc_stage.spice xc_pump.spice} 8 3}

test model-confirm-bad-trial {a garbled trial size fails with a clear message} -body {
    set status [catch {exec tclsh model/confirm.tcl ss_cold:8:2 2>@1} output]
    list $status [string match "*a trial is corner:nf_n:nf_p:wn:wp with a corner of the configurations, not 'ss_cold:8:2'*" $output]
} -result {1 1}

test model-confirm-start {the check deck builds the schematic pump and starts it from the bench start} -body {
    set deck [confirm_deck ss_cold 8 2 10 10 110n]
    set included {}
    foreach {- path} [regexp -all -inline -line {^\.include (\S+)$} $deck] {
        if {![string match *sky130A* $path]} { lappend included [file tail $path] }
    }
    list $included [regexp -line {^\.param amplitude = \{vdd\} drive = 0 top = \{vstart\}$} $deck] \
        [regexp -all -line {^XM1_\d+ a b in in } $deck] [regexp -all -line {^XM3_\d+ a b out out } $deck]
} -result {{mim_unit.spice xc_branch.spice xc_stage.spice xc_pump.spice clocks.spice ladder_xc_pump.spice} 1 8 2}

# Model against the extracted pump
#   Equation (13) has no reverse current of the off PMOS, which takes back much of the charge at
#   ff_hot, so the model is expected to miss there. The case stays as a listed miss.

test model-vs-extracted-ff-hot {the model's VPP at 110 nA lies within 0.15 V of the extracted pump at ff_hot} -body {
    source model/params.tcl
    set figures [dict create]
    foreach line [split [slurp tests/cases/extracted_load_110na.txt] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set figures {*}$line
    }
    set entry [dict get $::params ff_hot]
    set model [solve_vpp [pump_model $entry [dict get $entry wn] [dict get $entry wp]] 110e-9]
    list [expr {abs($model - [dict get $figures ff_hot]) < 0.15}] [format "model %.3f V, extracted %.3f V" \
        $model [dict get $figures ff_hot]]
} -match glob -result {1 *}

test model-vs-extracted-ss-cold {the model's VPP at 110 nA lies within 0.15 V of the extracted pump at ss_cold} -body {
    source model/params.tcl
    set figures [dict create]
    foreach line [split [slurp tests/cases/extracted_load_110na.txt] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set figures {*}$line
    }
    set entry [dict get $::params ss_cold]
    set model [solve_vpp [pump_model $entry [dict get $entry wn] [dict get $entry wp]] 110e-9]
    list [expr {abs($model - [dict get $figures ss_cold]) < 0.15}] [format "model %.3f V, extracted %.3f V" \
        $model [dict get $figures ss_cold]]
} -match glob -result {1 *}

# Parameters of the drawn switch

test model-params-current {model/params.tcl is what the sweeps of the drawn switch give} -body {
    if {[catch {exec signoff extract signoff/xc_pump.toml xc_switch xc_branch 2>@1} output]} { error $output }
    if {[catch {exec tclsh model/sweep.tcl 2>@1} output]} { error $output }
    extract_all build/model build/extracted/xc_switch.spice build/extracted/xc_branch.spice $dir/params.tcl
    set fresh [interp create]
    $fresh eval [list source $dir/params.tcl]
    set committed [interp create]
    $committed eval [list source model/params.tcl]
    set new [$fresh eval {set ::params}]
    set old [$committed eval {set ::params}]
    interp delete $fresh
    interp delete $committed
    set differ {}
    dict for {corner entry} $new {
        foreach key {alpha cbranch cnode wn wp} {
            set a [dict get $entry $key]
            set b [dict get $old $corner $key]
            if {abs($a - $b) > 1e-6 * abs($b)} { lappend differ "$corner $key $a $b" }
        }
        foreach device {nmos pmos} {
            foreach key {is0 vt inv_eta} {
                set a [dict get $entry $device $key]
                set b [dict get $old $corner $device $key]
                if {abs($a - $b) > 1e-6 * abs($b)} { lappend differ "$corner $device $key $a $b" }
            }
        }
    }
    set differ
} -result {}

# Best size at a reduced amplitude

source study/reach.tcl

test model-reach-greatest-either-order {the widest switch of a grid is found whichever order the grid lists} -body {
    set entry [simple_entry]
    list [lrange [best_size $entry 0.4 1.0 {1 3 2} {2 1} 1.0] 1 2] \
        [lrange [best_size $entry 0.4 1.0 {3 2 1} {1 2} 1.0] 1 2]
} -result {{3 2} {3 2}}

test model-reach-amplitude {a lower clock amplitude gives less current at the same size} -body {
    set entry [simple_entry]
    expr {[lindex [best_size $entry 0.36 1.0 {2} {2} 1.0] 0] < [lindex [best_size $entry 0.4 1.0 {2} {2} 1.0] 0]}
} -result 1

test model-reach-unknown-corner {a corner without parameters fails} -body {
    catch {exec tclsh study/reach.tcl -corners nocorner 2>@1} message
    set message
} -match glob -result "*no parameters for corner 'nocorner'*"

cleanupTests

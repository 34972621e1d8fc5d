# Monitor tests

source [file join [file dirname [info script]] common.tcl]
source bench/stress.tcl

set dir [scratch monitor]

# Stand-in netlist of two devices, one on a port of each kind and one inside
set ::stand_in {* stand-in
.subckt vpp_monitor vpp vload vss
xone inner vpp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xtwo vload inner vss
+ vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends vpp_monitor
}

# Write a stress printout of a device at one level on every pair
proc printout {name volts} {
    format "stress %s dg=%s ds=0.1 db=0.2 gs=0.3 gb=0.4 sb=0.5" $name $volts
}

# Run a bench deck on stand-in cells with ngspice alone
proc run_stand_in {name cells bench} {
    set text [string map [list {$ROOT} $::root] [slurp $bench]]
    set lines [split $text \n]
    set deck [file join $::dir $name.sp]
    set fh [open $deck w]
    puts $fh [join [linsert $lines 1 {*}[split $cells \n]] \n]
    close $fh
    lassign [run_ngspice $deck] status output
    if {$status} { error $output }
    return $output
}

# Devices of the monitor

test monitor-devices-read {the stand-in's devices are read with their nodes, continuation joined} -body {
    set monitor [monitor_devices $::stand_in]
    list [dict get $monitor ports] [dict keys [dict get $monitor devices]] \
        [dict get $monitor devices xtwo nodes]
} -result {{vpp vload vss} {xone xtwo} {vload inner vss vss}}

test monitor-devices-five-volt {every device of the monitor is a 5 V device} -body {
    set models {}
    dict for {name device} [dict get [monitor_devices [slurp netlist/vpp_monitor.spice]] devices] {
        lappend models [dict get $device model]
    }
    lsort -unique $models
} -result {sky130_fd_pr__nfet_05v0_nvt sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}

test monitor-devices-nested {an instance of a subcircuit inside the monitor fails} -body {
    monitor_devices [string map {sky130_fd_pr__nfet_g5v0d10v5 other_cell} $::stand_in]
} -returnCodes error -result "stress: vpp_monitor holds an instance of other_cell, and the bench reads flat netlists only"

test monitor-devices-absent {a netlist without the monitor fails} -body {
    monitor_devices "* nothing\n.subckt other a b\n.ends other\n"
} -returnCodes error -result "stress: the netlist holds no .subckt vpp_monitor"

test monitor-rating-native {the 5 V native has the rating of its name} -body {
    device_rating sky130_fd_pr__nfet_05v0_nvt
} -result 5.0

test monitor-rating-unknown {a model with no known rating fails} -body {
    device_rating sky130_fd_pr__nokit
} -returnCodes error -result "stress: no rating is known for the model sky130_fd_pr__nokit"

test monitor-rating-kinds {ratings of the 5 V and 1.8 V devices} -body {
    list [device_rating sky130_fd_pr__nfet_g5v0d10v5] [device_rating sky130_fd_pr__pfet_01v8_lvt]
} -result {5.0 1.95}

# Printing lines

test monitor-stress-lines {ports map to the bench's nodes, vss to zero, inner nodes to the instance} -body {
    set lines [stress_lines [monitor_devices $::stand_in] {vpp vload 0}]
    list [lindex $lines 0] [lindex $lines 4] [lindex $lines 6] [llength $lines]
} -result {{let stress_1 = vecmax(abs(v(xmonitor.inner) - v(vpp)))} {let stress_5 = vecmax(abs(v(vpp) - v(vpp)))} {echo "stress xone dg=$&stress_1 ds=$&stress_2 db=$&stress_3 gs=$&stress_4 gb=$&stress_5 sb=$&stress_6"} 14}

test monitor-stress-lines-ground {a terminal on vss is a vector of zeros} -body {
    lindex [stress_lines [monitor_devices $::stand_in] {vpp vload 0}] 8
} -result {let stress_8 = vecmax(abs(v(vload) - 0*time))}

# Checking the printout

test monitor-check-past {a device just past its rating fails} -body {
    check_stress [monitor_devices $::stand_in] [read_stress "[printout xone 5.0001]\n[printout xtwo 1.0]"]
} -returnCodes error -result "stress: past its rating: xone at 5.0001 V against 5.00 V"

test monitor-check-under {a device just under its rating passes with its margin} -body {
    format %.4f [check_stress [monitor_devices $::stand_in] [read_stress "[printout xone 4.9999]\n[printout xtwo 1.0]"]]
} -result 0.0001

test monitor-check-missing {a device of the netlist missing from the printout fails} -body {
    check_stress [monitor_devices $::stand_in] [read_stress [printout xone 1.0]]
} -returnCodes error -result "stress: xtwo is missing from the printout"

test monitor-check-stranger {a device printed that is not in the netlist fails} -body {
    check_stress [monitor_devices $::stand_in] \
        [read_stress "[printout xone 1.0]\n[printout xtwo 1.0]\n[printout xthree 1.0]"]
} -returnCodes error -result "stress: xthree is printed but is not in the netlist"

test monitor-check-pair-missing {a device printed without one of its pairs fails} -body {
    check_stress [monitor_devices $::stand_in] \
        [read_stress "[printout xone 1.0]\nstress xtwo dg=1.0 ds=0.1 db=0.2 gs=0.3 gb=0.4"]
} -returnCodes error -result "stress: xtwo has no value for the pair sb"

test monitor-read-garbled {a stress line cut short fails} -body {
    read_stress "[printout xone 1.0]\nstress xtwo dg=1.0 ds"
} -returnCodes error -result "stress: garbled line: stress xtwo dg=1.0 ds"

test monitor-read-garbled-value {a stress value that is no number fails} -body {
    read_stress "stress xtwo dg=1.0x ds=0.1"
} -returnCodes error -result "stress: garbled value '1.0x' in line: stress xtwo dg=1.0x ds=0.1"

test monitor-read-twice {a device printed twice fails} -body {
    read_stress "[printout xone 1.0]\n[printout xone 2.0]"
} -returnCodes error -result "stress: xone is printed twice"

test monitor-greatest-orders {the greatest of unequal values is the same in both orders} -body {
    list [greatest {1.2 2.5}] [greatest {2.5 1.2}] [greatest {-3 -1}] [greatest {-1 -3}]
} -result {2.5 2.5 -1 -1}

test monitor-margin-orders {the least margin is the same whichever device is printed first} -body {
    set monitor [monitor_devices $::stand_in]
    list [check_stress $monitor [read_stress "[printout xone 2.5]\n[printout xtwo 1.2]"]] \
        [check_stress $monitor [read_stress "[printout xtwo 1.2]\n[printout xone 2.5]"]]
} -result {2.5 2.5}

test monitor-pair-orders {a device's greatest pair is found wherever it stands in the line} -body {
    set monitor [monitor_devices $::stand_in]
    set first "stress xone dg=3.0 ds=0.1 db=0.2 gs=0.3 gb=0.4 sb=0.5\n[printout xtwo 0.1]"
    set last "stress xone dg=0.1 ds=0.2 db=0.3 gs=0.4 gb=0.5 sb=3.0\n[printout xtwo 0.1]"
    list [check_stress $monitor [read_stress $first]] [check_stress $monitor [read_stress $last]]
} -result {2.0 2.0}

# Measuring on stand-in cells
#   A switch with a threshold of 1.5 V and 50 mV either way stands in for the monitor: it
#   releases at 1.55 V and takes the load off at 1.45 V, and 1 GOhm draws 1.6 nA at 1.6 V.
set ::switch_monitor {.subckt vpp_monitor vpp vload vss
sload vpp vload vpp vss threshold
rdraw vpp vss 1g
cout vload vss 1p
.model threshold sw vt=1.5 vh=0.05 ron=1k roff=1e13
.ends vpp_monitor}

test monitor-ramp-figures {the ramp bench reads the stand-in's release point, hysteresis and current} -body {
    set output [run_stand_in ramp_switch $::switch_monitor bench/ramp.sp]
    list [format %.3f [figure $output v_release]] [format %.3f [figure $output hysteresis]] \
        [format %.2f [figure $output iq_na]]
} -result {1.550 0.100 1.60}

test monitor-ramp-no-crossing {a monitor that never releases prints no release point or hysteresis} -body {
    set cells ".subckt vpp_monitor vpp vload vss\nrdraw vpp vss 1g\nrout vload vss 1k\n.ends vpp_monitor"
    set output [run_stand_in ramp_never $cells bench/ramp.sp]
    list [regexp -line {^v_release\s*=} $output] [regexp -line {^hysteresis\s*=} $output] \
        [format %.2f [figure $output iq_na]] [figure $output releases]
} -result {0 0 1.60 0}

test monitor-ramp-one-release {the stand-in that switches once each way counts one release and one removal} -body {
    set output [run_stand_in ramp_once $::switch_monitor bench/ramp.sp]
    list [figure $output releases] [figure $output removals]
} -result {1 1}

# A stand-in that connects the load between 1.55 V and 1.7 V and again above 1.9 V, so that it
#   releases twice on the way up and once more on the way down
set ::chatter_monitor {.subckt vpp_monitor vpp vload vss
elow low vss vpp vss 1
ehigh high vss vss vpp 1
sabove vpp middle low vss above
sbelow middle vload high vss below
sfar vpp vload low vss far
rdraw vpp vss 1g
cout vload vss 1p
.model above sw vt=1.55 vh=0.001 ron=1k roff=1e13
.model below sw vt=-1.7 vh=0.001 ron=1k roff=1e13
.model far sw vt=1.9 vh=0.001 ron=1k roff=1e13
.ends vpp_monitor}

test monitor-ramp-chatter {a monitor that releases twice on the way up counts three releases} -body {
    set output [run_stand_in ramp_chatter $::chatter_monitor bench/ramp.sp]
    list [figure $output releases] [figure $output removals] [format %.3f [figure $output v_release]]
} -result {3 3 1.551}

# Write a stand-in pump whose output follows a piecewise-linear rail, with the inner nodes
#   that the included start names
#   Each clock carries 1 pF to vss, as a pump's branches load it: the clock include starts
#   both clocks with .ic, which the KLU solver of the system bench refuses on a node that only
#   voltage sources touch.
proc rail_pump {rail} {
    set cells [list ".param vdd = 0.4" ".subckt xc_pump clk clkb vpp vss" "rpump vpp rail 1k" \
        "vrail rail vss pwl($rail)" "cclk clk vss 1p" "cclkb clkb vss 1p"]
    for {set k 1} {$k <= 6} {incr k} {
        if {$k < 6} { lappend cells "rn$k n$k vss 1g" }
        lappend cells "ra$k xs$k.a vss 1g" "rb$k xs$k.b vss 1g"
    }
    lappend cells ".ends xc_pump" $::switch_monitor
    join $cells \n
}

test monitor-system-count {the system bench counts two releases of a rail that dips and recovers} -body {
    set output [run_stand_in system_dip [rail_pump "0 0 300u 2 600u 1.4 900u 2"] bench/system.sp]
    list [figure $output releases] [figure $output removals] [format %.2f [figure $output vpp]]
} -result {2 1 2.00}

test monitor-system-off-at-end {a load taken off before the window prints no VPP} -body {
    set output [run_stand_in system_off [rail_pump "0 0 300u 2 600u 1.4"] bench/system.sp]
    list [figure $output releases] [figure $output removals] [regexp -line {^vpp\s*=} $output]
} -result {1 1 0}

# The dropout bench on a stand-in pump whose rail falls while the clocks are stopped
#   The rail holds 2 V until the stop at 1,500 us, falls at 8 mV/us to 1.2 V at 1,600 us, holds
#   there until the restart at 1,800 us and climbs back to 2 V at 2,000 us. The stand-in
#   switch opens at 1.45 V, 68.75 us after the stop, and its 1 pF output then falls at
#   0.1 V/us under the 100 nA load while VPP falls at 8 mV/us, so vload meets half of VPP
#   7.54 us later: 0.724 V / 0.096 V/us. By hand, off_us = 76.3 and v_off = 1.45 V - 60 mV.
#   After the restart the rail climbs at 4 mV/us and passes 1.55 V 87.5 us later, where the
#   switch closes and vload follows through 1 kOhm.
set ::dropout_rail "0 0 300u 2 1500u 2 1600u 1.2 1800u 1.2 2000u 2"

test monitor-dropout-figures {the dropout bench reads the take-off, the least VPP and one release after the restart} -body {
    set output [run_stand_in dropout_switch [rail_pump $::dropout_rail] bench/dropout.sp]
    list [format %.3f [figure $output vpp_at_stop]] [format %.2f [figure $output v_off]] \
        [format %.0f [figure $output off_us]] [format %.3f [figure $output least_vpp]] \
        [figure $output releases_after] [format %.2f [figure $output vpp_end]] \
        [format %.3f [figure $output v_back]] [format %.1f [figure $output back_us]]
} -result {2.000 1.39 76 1.200 1 2.00 1.550 87.5}

test monitor-dropout-no-take-off {a rail that stays above the falling point prints no take-off and no release after} -body {
    set output [run_stand_in dropout_high [rail_pump "0 0 300u 2 1500u 2 1600u 1.6 1800u 1.6 2000u 2"] bench/dropout.sp]
    list [regexp -line {^v_off\s*=} $output] [regexp -line {^off_us\s*=} $output] \
        [figure $output releases_after] [format %.3f [figure $output least_vpp]] \
        [regexp -line {^v_back\s*=} $output]
} -result {0 0 0 1.600 0}

test monitor-dropout-two-releases {a rail that dips again after the restart counts two releases} -body {
    set rail "$::dropout_rail 2200u 2 2300u 1.3 2400u 2"
    set output [run_stand_in dropout_twice [rail_pump $rail] bench/dropout.sp]
    figure $output releases_after
} -result 2

test monitor-dropout-garbled {a garbled figure of the dropout bench fails to read} -body {
    figure "v_off = 1.2.3\nreleases_after = 1" v_off
} -returnCodes error -result {figure 'v_off' is not a number: 1.2.3}

# The drawn monitor on the dropout bench, from the recorded runs of tests/cases/dropout_extracted.txt
#   Finding D2 asks that the load come off no more than 0.1 V below the falling point and be
#   released once after the restart, at the release point of at least 1.5 V. Both miss.
proc dropout_records {} {
    set records {}
    foreach line [split [slurp tests/cases/dropout_extracted.txt] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 4} { error "dropout_extracted.txt: garbled line '$line'" }
        lappend records $line
    }
    if {![llength $records]} { error "dropout_extracted.txt: no records" }
    return $records
}

test monitor-dropout-take-off {the load comes off within 0.1 V below the falling point at every corner} -body {
    set late {}
    foreach record [dropout_records] {
        lassign $record corner falling v_off v_back
        if {$v_off < $falling - 0.1} { lappend late "$corner [format %.3f $v_off] V" }
    }
    set late
} -result {}

test monitor-dropout-hold-after-restart {after the restart the load is released at 1.5 V or above at every corner} -body {
    set early {}
    foreach record [dropout_records] {
        lassign $record corner falling v_off v_back
        if {$v_back < 1.5} { lappend early "$corner [format %.3f $v_back] V" }
    }
    set early
} -result {}

# The drawn monitor at the crossings and at the pump's start-up rate, from recorded runs
#   The release point must lie from 1.5 V to 1.6 V at every one of the thirteen conditions of
#   make monitor-crossings, and at the rate of the pump's own start-up.
proc recorded_pairs {path} {
    set pairs {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: garbled line '$line'"
        }
        lappend pairs {*}$line
    }
    return $pairs
}

test monitor-crossings-release {the extracted monitor releases from 1.5 V to 1.6 V at every crossing of make monitor-crossings} -body {
    set text [slurp doc/generated/monitor_crossings_table.rst]
    set outside {}
    foreach {- corner release} [regexp -all -inline {\* - (\w+)\n\s+- ([0-9.]+) \(} $text] {
        if {$release < 1.5 || $release > 1.6} { lappend outside "$corner $release V" }
    }
    set outside
} -result {}

test monitor-release-at-startup-rate {on the pump's own start-up the monitor releases by 1.6 V at the cold corners} -body {
    set late {}
    foreach {corner release} [recorded_pairs tests/cases/monitor_startup_release.txt] {
        if {$release > 1.6} { lappend late "$corner $release V" }
    }
    set late
} -result {}

test monitor-stress-extracted-wiring {wiring capacitors and resistors of an extracted netlist are skipped, other elements fail} -body {
    set extracted [string map {".ends vpp_monitor" "Cw0 inner vpp 7.55e-18\nRw1 inner vload 12.5\n.ends vpp_monitor"} $::stand_in]
    set names [dict keys [dict get [monitor_devices $extracted] devices]]
    set source [string map {".ends vpp_monitor" "vstray inner 0 1\n.ends vpp_monitor"} $::stand_in]
    list $names [catch {monitor_devices $source} message] [string match "*no kit device*" $message]
} -result {{xone xtwo} 1 1}

# Check the schematic of the fast monitor study against its writer
test monitor-fast-netlist-committed {the committed schematic of the fast monitor study is what its writer types out} -body {
    set out [file join $dir fast_vpp_monitor.spice]
    exec tclsh study/monitor_fast/write.tcl $out
    expr {[slurp $out] eq [slurp study/monitor_fast/vpp_monitor.spice]}
} -result 1

test monitor-fast-netlist-chain {the fast monitor's bias chain runs from vpp to bias through 100 PMOS with their gates on vss} -body {
    set text [slurp study/monitor_fast/vpp_monitor.spice]
    set chain [regexp -all -line {^xchain\d+ \S+ vss \S+ vpp sky130_fd_pr__pfet_g5v0d10v5 } $text]
    list $chain [regexp -line {^xchain1 ch1 vss vpp vpp } $text] [regexp -line {^xchain100 bias vss ch99 vpp } $text]
} -result {100 1 1}

test monitor-fast-writer-usage {the writer refuses a call without its output file} -body {
    exec tclsh study/monitor_fast/write.tcl
} -returnCodes error -match glob -result {usage: tclsh study/monitor_fast/write.tcl OUT*}

cleanupTests

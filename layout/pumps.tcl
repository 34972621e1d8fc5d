# Pump parameters

# List each pump's stage count, branch array and cells
#   A branch array is rows by cols MIM units. The layout scripts, the netlist writer and the
#   planted faults read these numbers, so a pump changes here and nowhere else. startup_cycles,
#   500 where it is not given, is the most cycles of the start-up deck (bench/decks.tcl): at
#   13.56 MHz VPP passes 1.5 V after 2,690 cycles at ss_cold and 3,067 at fs_cold (198.4 us and
#   226.2 us, signoff sim of the start-up bench of 8,000 cycles, 2026-12-25).
set ::pump_table {
    xc_pump {
        stages 6 rows 2 cols 2
        switch xc_switch branch xc_branch stage xc_stage chain xc_chain
    }
    xc_pump_13m56 {
        stages 6 rows 2 cols 2
        switch xc_switch_13m56 branch xc_branch stage xc_stage_13m56 chain xc_chain_13m56
        startup_cycles 4000
    }
}

# Return one pump's parameters as a dict
#   One stage has no inner node, so a pump needs two stages or more.
proc pump_parameters {pump} {
    if {![dict exists $::pump_table $pump]} {
        error "pumps.tcl: unknown pump '$pump' (known: [join [dict keys $::pump_table] {, }])"
    }
    set parameters [dict get $::pump_table $pump]
    foreach key {stages rows cols switch branch stage chain} {
        if {![dict exists $parameters $key]} {
            error "pumps.tcl: pump $pump sets no $key"
        }
    }
    set stages [dict get $parameters stages]
    if {![string is integer -strict $stages] || $stages < 2} {
        error "pumps.tcl: pump $pump has '$stages' stages, but a pump needs two stages or more\
            (one stage has no inner node)"
    }
    foreach key {rows cols} {
        set count [dict get $parameters $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "pumps.tcl: pump $pump has '$count' $key of units, but a branch needs one or more"
        }
    }
    return $parameters
}

# Name the pump that a build script tiles: $PUMP, or xc_pump when it is not set
proc pump_name {} {
    if {[info exists ::env(PUMP)] && $::env(PUMP) ne ""} {
        return $::env(PUMP)
    }
    return xc_pump
}

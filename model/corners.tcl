# Corner table of the model runs

source [file join [file dirname [file dirname [file normalize [info script]]]] bench config.tcl]

# Read every corner from the crossings configuration
#   Kept in the order that model/params.tcl is written in, so that make model writes the same file.
set ::corner_configuration signoff/crossings.toml
set ::corner_order {tt ss_cold ff_hot ss_cold_high ff_hot_high ss_hot ff_cold sf_cold sf_room sf_hot fs_cold fs_room fs_hot}
set ::corners [corner_table [read_configuration $::corner_configuration] $::corner_order]

# Write the kit's model set for one corner as SPICE lines
proc kit_header {corner} {
    if {![dict exists $::corners $corner]} {
        error "corners: $::corner_configuration holds no corner '$corner'"
    }
    set c [dict get $::corners $corner]
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    lappend lines ".include $dir/continuous/parameters_fet_[dict get $c process].spice"
    lappend lines ".include $dir/continuous/parameters_res_[dict get $c res].spice"
    lappend lines ".include $dir/continuous/parameters_cap_[dict get $c cap].spice"
    foreach part {global fet capacitors} {
        lappend lines ".include $dir/continuous/models_$part.spice"
    }
    lappend lines ".temp [dict get $c temp]"
    return [join $lines \n]
}

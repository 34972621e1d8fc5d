# Corner table of the model runs

# Name, process, resistor and capacitor passives, temperature in C, clock amplitude in V
#   The signed-off corners come first, then the crossings of the corner study.
set ::corners {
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

# Write the kit's model set for one corner as SPICE lines
proc kit_header {corner} {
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

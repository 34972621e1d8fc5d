# Configuration reader tests

source [file join [file dirname [info script]] common.tcl]
source bench/config.tcl

set dir [scratch config]

# Write a configuration into the scratch folder and give its path from the project's root
proc scratch_toml {name lines} {
    set path [file join $::dir $name]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return [string range $path [string length $::root/] end]
}

# A small configuration: a locked part with two corners and a row, and an own part
set locked_lines {
    {# Locked part}
    {kind = "analog"}
    {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 0.4} {temp = 27}
    {[[corner]]} {name = "ss_cold"} {process = "ss"} {vdd = 0.4} {temp = -20} {res = "low"} {cap = "low"}
    {[[spec]]} {name = "vpp_load"} {figure = "load.vpp"} {min = 1.6} {unit = "V"} {at = {vstart = 1.6}}
}
set locked [scratch_toml locked.limits.toml $locked_lines]

# Every configuration of the project

test config-every-configuration {every configuration of the project reads} -body {
    set failed {}
    foreach path [lsort [glob signoff/*.toml]] {
        if {[catch {read_configuration $path} message]} { lappend failed "$path: $message" }
    }
    set failed
} -result {}

test config-crossings {the crossings configuration holds the locked corners first, then its own} -body {
    set configuration [read_configuration signoff/crossings.toml]
    list [dict keys [dict get $configuration corners]] [dict get $configuration files] \
        [dict get $configuration rows vpp_load kind] [dict get $configuration rows held_load kind] \
        [dict get $configuration benches held command]
} -result {{tt ss_cold ff_hot sf_cold fs_cold ss_cold_high ff_hot_high ss_hot ff_cold sf_room sf_hot fs_room fs_hot} {signoff/crossings.toml signoff/xc_pump.toml signoff/xc_pump.limits.toml} specification own {tclsh bench/held.tcl held}}

test config-values {strings, numbers, arrays and inline tables are read} -body {
    set configuration [read_configuration signoff/xc_pump.toml]
    set row [dict get $configuration rows held_load_mc]
    list [dict get $row samples] [dict get $row corners] [dict get $row at] [dict get $row stretch] \
        [dict get $configuration rows vpp_open_50mv stretch]
} -result {40 fs_cold {vstart 1.5 iload 1e-7} 0 1}

# Corners as the model takes them

test config-corner-defaults {a corner without passives is nominal, and every value is kept} -body {
    set configuration [read_configuration [scratch_toml own.toml [list "include = \"$locked\""]]]
    list [config_corner $configuration tt] [config_corner $configuration ss_cold]
} -result {{process tt res nom cap nom temp 27 vdd 0.4} {process ss res low cap low temp -20 vdd 0.4}}

test config-unknown-corner {a corner that the configuration does not hold fails} -body {
    config_corner [read_configuration $locked] nokit_cold
} -returnCodes error -result "config: the configuration holds no corner 'nokit_cold' (it holds tt, ss_cold)"

test config-corner-no-temp {a corner without a temperature fails} -body {
    set path [scratch_toml notemp.toml [lreplace $locked_lines 6 6]]
    config_corner [read_configuration $path] tt
} -returnCodes error -result "config: corner tt gives no number for temp"

test config-corner-process {a corner of an unknown process fails} -body {
    set path [scratch_toml process.toml [lreplace $locked_lines 4 4 {process = "tf"}]]
    config_corner [read_configuration $path] tt
} -returnCodes error -result "config: corner tt has the process 'tf', not tt, ss, ff, sf or fs"

test config-row-unknown-corner {a row that names a corner the configuration lacks fails} -body {
    set path [scratch_toml rowcorner.toml [concat $locked_lines {{corners = ["sf_cold"]}}]]
    set configuration [read_configuration $path]
    row_corners $configuration [dict get $configuration rows vpp_load]
} -returnCodes error -result "config: row vpp_load names the corner sf_cold, which the configuration does not hold"

# Includes

test config-missing-include {a missing included file fails with the file that includes it} -body {
    read_configuration [scratch_toml noinclude.toml {{include = ["signoff/nosuch.limits.toml"]}}]
} -returnCodes error -result "config: signoff/nosuch.limits.toml, included by build/tests/config/noinclude.toml, cannot be read"

test config-missing-file {a missing configuration fails} -body {
    read_configuration signoff/nosuch.toml
} -returnCodes error -result "config: cannot read signoff/nosuch.toml"

test config-include-itself {a configuration that includes itself fails} -body {
    read_configuration [scratch_toml self.toml {{include = "build/tests/config/self.toml"}}]
} -returnCodes error -match glob -result "config: build/tests/config/self.toml includes itself through *"

test config-repeated-corner {a corner of an included file given again fails} -body {
    read_configuration [scratch_toml repeat.toml [list "include = \"$locked\"" {[[corner]]} {name = "tt"} \
        {process = "tt"} {vdd = 0.4} {temp = 27}]]
} -returnCodes error -result "config: build/tests/config/repeat.toml repeats the corner tt"

# Garbled lines

test config-garbled-line {a line that is not 'key = value' fails with its line number} -body {
    read_configuration [scratch_toml garbled.toml [lreplace $locked_lines 5 5 {vdd 0.4}]]
} -returnCodes error -match glob -result "config: */garbled.toml line 6 is not 'key = value': vdd 0.4"

test config-garbled-other-table {a garbled line in a table the reader does not keep fails too} -body {
    read_configuration [scratch_toml library.toml [concat $locked_lines {{[library]} {cells = "xc_switch}}]]
} -returnCodes error -match glob -result "config: */library.toml line 22 has a string without its closing quote"

test config-garbled-number {a value that is not a number fails} -body {
    read_configuration [scratch_toml number.toml [lreplace $locked_lines 6 6 {temp = 2O}]]
} -returnCodes error -match glob -result "config: */number.toml line 7 has a value that is not a number: 2O"

test config-garbled-heading {a table heading without its closing brackets fails} -body {
    read_configuration [scratch_toml heading.toml [lreplace $locked_lines 7 7 {[[corner]}]]
} -returnCodes error -match glob -result "config: */heading.toml line 8 is not a table heading: \\\[\\\[corner\\\]"

test config-garbled-array {an array that does not close on its line fails} -body {
    read_configuration [scratch_toml array.toml [concat $locked_lines {{corners = ["tt",}}]]
} -returnCodes error -match glob -result "config: */array.toml line 21 has *"

test config-garbled-trailing {more after a value fails} -body {
    read_configuration [scratch_toml trailing.toml [lreplace $locked_lines 5 5 {vdd = 0.4 0.5}]]
} -returnCodes error -match glob -result "config: */trailing.toml line 6 has more after its value: vdd = 0.4 0.5"

test config-key-twice {a key given twice in one table fails} -body {
    read_configuration [scratch_toml twice.toml [linsert $locked_lines 6 {vdd = 0.5}]]
} -returnCodes error -match glob -result "config: */twice.toml line 7 gives vdd twice"

test config-bench-both {a bench with both a deck and a command fails} -body {
    read_configuration [scratch_toml bench.toml [concat $locked_lines {{[[bench]]} {name = "load"} \
        {deck = "bench/load.sp"} {command = "tclsh bench/held.tcl load"}}]]
} -returnCodes error -match glob -result "config: */bench.toml gives bench load neither or both of a deck and a command"

test config-row-limit-garbled {a row limit that is not a number fails} -body {
    read_configuration [scratch_toml limit.toml [lreplace $locked_lines 17 17 {min = "high"}]]
} -returnCodes error -match glob -result "config: */limit.toml gives row vpp_load a min that is not a number"

cleanupTests

# Simulations of the datasheet

# Note that the datasheet's driver gives these procedures its fail, read_text and is_number.

source [file join [file dirname [file normalize [info script]]] pool.tcl]

# Name every run: its folder, configuration, bench, corner and conditions
proc datasheet_runs {configuration sims} {
    set runs {}
    foreach corner [dict keys [dict get $configuration corners]] {
        lappend runs sweep_$corner [list signoff/xc_pump.toml sweep $corner {}]
        lappend runs open_$corner [list signoff/datasheet.toml startup_wave $corner \
            [list --at iload=0 --at cycles=$::open_cycles]]
    }
    foreach corner $::startup_corners {
        lappend runs startup_$corner [list signoff/datasheet.toml startup_wave $corner {}]
    }
    return $runs
}

# Write the command of one run
proc run_command {sims name run} {
    lassign $run config bench corner extra
    return [list signoff sim $config $bench --corner $corner --samples 0 {*}$extra \
        --out [file join $sims $name] -j 1]
}

# Say whether a run folder holds a finished run of the sign-off run's pump
proc run_is_current {out reference} {
    set path [file join $out netlists $::cell.spice]
    if {![file exists [file join $out spec table.md]] || ![file readable $path]} { return 0 }
    return [expr {[read_text $path] eq [read_text $reference]}]
}

# Run the simulations that are missing or were made from another pump, some at a time
#   Each runs under nice with one core, since other long simulations share the machine. In mode
#   missing a run is kept when its folder holds a finished run of the same command and of the
#   sign-off run's pump, and in mode all every run is made again.
proc run_simulations {runs sims reference mode jobs} {
    set pool_jobs {}
    foreach {name run} $runs {
        lappend pool_jobs [pool_job $name [concat nice [run_command $sims $name $run]] [file join $sims $name] \
            [list read_simulation $run $reference] -log [file join $sims $name.log]]
    }
    set result [pool_run $pool_jobs -workers $jobs -resume [expr {$mode eq "missing"}] -prefix datasheet.tcl]
    set failures [dict get $result failures]
    if {[dict size $failures] > 0} {
        fail "the simulations [join [dict keys $failures] {, }] failed, see their logs in $sims"
    }
}

# Find the one run folder of a bench
proc run_folder {out bench} {
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $folders] != 1} { fail "expected one run of $bench in $out, found [llength $folders]" }
    return [lindex $folders 0]
}

# Read the figures 'name = number' of a run log, the first of each name
proc log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && ![dict exists $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Take a figure that a run must have printed
proc needed_figure {figures name path} {
    if {![dict exists $figures $name] || ![is_number [dict get $figures $name]]} {
        fail "$path printed no number '$name'"
    }
    return [dict get $figures $name]
}

# Read the curve points 'point V I_nA' of a sweep log
proc sweep_points {path} {
    set points {}
    foreach line [split [read_text $path] \n] {
        if {![string match point* [string trim $line]]} { continue }
        if {![regexp {^\s*point\s+(\S+)\s+(\S+)\s*$} $line -> level current]
            || ![is_number $level] || ![is_number $current]} {
            fail "$path has a garbled point line: $line"
        }
        lappend points [list $level $current]
    }
    if {[llength $points] < 2} { fail "$path holds [llength $points] sweep points, fewer than two" }
    return [lsort -real -index 0 $points]
}

# Read one simulation of the datasheet from its folder
#   A folder made from another pump than the sign-off run's fails, so it is run again.
proc read_simulation {run reference out} {
    lassign $run config bench corner
    if {![run_is_current $out $reference]} {
        fail "$out holds no finished run of the sign-off run's pump (make datasheet runs it)"
    }
    set folder [run_folder $out $bench]
    set log [file join $folder run.log]
    set found [dict create folder $folder date [clock format [file mtime $log] -format {%Y-%m-%d %H:%M}]]
    if {$bench eq "sweep"} {
        dict set found points [sweep_points $log]
    } else {
        set figures [log_figures $log]
        foreach figure {t_rise_us vpp_end drift_mv} {
            dict set found $figure [needed_figure $figures $figure $log]
        }
        dict set found wave [file join $folder startup_wave.txt]
        if {![file readable [dict get $found wave]]} { fail "$folder holds no startup_wave.txt" }
    }
    return $found
}

# Read the datasheet's simulations of every corner
proc read_simulations {configuration sims reference} {
    set found [dict create]
    foreach {name run} [datasheet_runs $configuration $sims] {
        dict set found $name [read_simulation $run $reference [file join $sims $name]]
    }
    return $found
}

# Check each start-up waveform against the sign-off run's start-up time
proc check_startup {results simulations} {
    foreach corner $::startup_corners {
        set wave [dict get $simulations startup_$corner t_rise_us]
        set result [result_of $results start_time $corner]
        if {[dict exists $result reason]} { fail "the sign-off run did not measure row start_time at $corner" }
        set signed [dict get $result figure]
        if {abs($wave - $signed) > 0.01 * $signed} {
            fail "the start-up waveform at $corner rises in [number_text $wave] us, the sign-off run in\
                [number_text $signed] us"
        }
    }
}

# Date each kind of simulation by its latest run
proc latest_dates {simulations} {
    set latest [dict create]
    foreach {name found} $simulations {
        regexp {^([a-z]+)_} $name -> kind
        set date [dict get $found date]
        if {![dict exists $latest $kind] || [string compare $date [dict get $latest $kind]] > 0} {
            dict set latest $kind $date
        }
    }
    return $latest
}

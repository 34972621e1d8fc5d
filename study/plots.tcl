# Plots of the datasheet

set ::plot_dir [file dirname [file normalize [info script]]]

# Note that the datasheet's driver gives these plots its fail and write_text.

# Run a gnuplot script with its variables and check the PNG it writes
proc plot {script variables png} {
    set settings {}
    dict for {name value} $variables { lappend settings "$name='$value'" }
    file delete $png
    if {[catch {exec gnuplot -e "[join $settings {; }]; output_file='$png'" [file join $::plot_dir $script] 2>@1} \
        message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png]} { fail "gnuplot wrote no $png" }
    set fh [open $png rb]
    set magic [read $fh 4]
    close $fh
    if {$magic ne "\x89PNG"} { fail "$png is not a PNG" }
    puts "datasheet.tcl: drew $png"
}

# Plot VPP against load current from the sweep of every corner
proc plot_sweeps {simulations corners data note png} {
    set blocks {}
    foreach corner $corners {
        set block {}
        foreach point [dict get $simulations sweep_$corner points] { lappend block [join $point " "] }
        lappend blocks [join $block \n]
    }
    write_text $data "[join $blocks \n\n\n]\n"
    plot datasheet_sweep.gp [dict create data $data titles [join $corners " "] note $note] $png
}

# Plot the start-up waveforms
proc plot_startup {simulations note png} {
    set files {}
    foreach corner $::startup_corners { lappend files [dict get $simulations startup_$corner wave] }
    plot datasheet_startup.gp [dict create files [join $files " "] titles [join $::startup_corners " "] \
        note $note] $png
}

# Plot a histogram of the mismatch margins of every corner
proc plot_mc400 {mc400 data_dir png} {
    set files {}
    set titles {}
    dict for {corner margins} [dict get $mc400 margins] {
        set path [file join $data_dir mc400_$corner.dat]
        write_text $path "[join $margins \n]\n"
        lappend files $path
        lappend titles $corner
    }
    set note "mismatch study of [dict get $mc400 date] (make mc400)"
    plot datasheet_mc400.gp [dict create files [join $files " "] titles [join $titles " "] note $note] $png
}

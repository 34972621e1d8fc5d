# Worker pool of the studies

# Name the file that marks a finished run, and the state of the running jobs
namespace eval ::pool {
    variable stamp pool.done
    variable running {}
    variable text
    variable ended {}
    variable event 0
}

# Make one job: its name, command, run folder and reader
#   The reader is a command prefix that takes the finished folder and returns its figures, or
#   fails. The printout goes to FOLDER.out unless -log names another file, -says gives the
#   pattern of the printout line that explains a failed run, and -summary a command prefix that
#   turns the figures into words for the progress line.
proc pool_job {name command folder reader args} {
    set job [dict create name $name command $command folder $folder reader $reader log $folder.out \
        says "" summary ""]
    foreach {option value} $args {
        switch -- $option {
            -log { dict set job log $value }
            -says { dict set job says $value }
            -summary { dict set job summary $value }
            default { error "pool: unknown job option '$option' (use -log, -says or -summary)" }
        }
    }
    return $job
}

# Check the jobs of one pool
proc ::pool::check_jobs {jobs} {
    set names [dict create]
    set folders [dict create]
    set logs [dict create]
    foreach job $jobs {
        foreach key {name command folder reader log says summary} {
            if {![dict exists $job $key]} { error "pool: a job has no $key: $job" }
        }
        set name [dict get $job name]
        if {$name eq ""} { error "pool: a job has an empty name" }
        if {[dict exists $names $name]} { error "pool: two jobs are named $name" }
        dict set names $name 1
        if {[llength [dict get $job command]] == 0} { error "pool: job $name has no command" }
        if {[llength [dict get $job reader]] == 0} { error "pool: job $name has no reader" }

        # Refuse a shared folder, since every run empties its own first
        set folder [file normalize [dict get $job folder]]
        if {[dict exists $folders $folder]} {
            error "pool: jobs [dict get $folders $folder] and $name share the run folder [dict get $job folder]"
        }
        dict set folders $folder $name
        set log [file normalize [dict get $job log]]
        if {[dict exists $logs $log] || [dict exists $folders $log]} {
            error "pool: job $name writes its printout to [dict get $job log], which another job uses"
        }
        dict set logs $log $name
    }
}

# Read a job's finished folder, or fail with the reason
proc ::pool::read_folder {job} {
    set folder [dict get $job folder]
    if {![file isdirectory $folder]} { error "the run left no folder $folder" }
    {*}[dict get $job reader] $folder
}

# Say whether a job's folder holds a finished run of the same command, and give its figures
proc ::pool::kept {job} {
    variable stamp
    set path [file join [dict get $job folder] $stamp]
    if {![file readable $path]} { return {0 {}} }
    set fh [open $path r]
    set last [read $fh]
    close $fh
    if {$last ne [dict get $job command]} { return {0 {}} }
    if {[catch {read_folder $job} figures]} { return {0 {}} }
    list 1 $figures
}

# Mark a job's folder as holding a finished run of its command
proc ::pool::mark {job} {
    variable stamp
    set fh [open [file join [dict get $job folder] $stamp] w]
    puts -nonewline $fh [dict get $job command]
    close $fh
}

# Copy what a running job prints into its log, and note its end
proc ::pool::readable {pipe} {
    variable running
    variable text
    variable ended
    variable event
    set state [dict get $running $pipe]
    while {[gets $pipe line] >= 0} {
        append text($pipe) $line\n
        puts [dict get $state log] $line
        if {[dict get $state echo]} { puts "[dict get $state prefix]: [dict get $state job name]: $line" }
    }
    flush [dict get $state log]
    if {[dict get $state echo]} { flush stdout }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        lappend ended $pipe
        set event 1
    }
}

# Give the reason of a run that exited non-zero
#   The line of the printout that matches the job's pattern explains it, or else the last line.
proc ::pool::exit_reason {job options message text} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { set reason "exited with status [lindex $code 2]" }
        CHILDKILLED { set reason "was killed by [lindex $code 2]" }
        default { set reason [string trim $message] }
    }
    set said ""
    if {[dict get $job says] ne ""} {
        set said [lindex [regexp -all -inline -line [dict get $job says] $text] 0]
    }
    if {$said eq ""} {
        foreach line [lreverse [split $text \n]] {
            if {[string trim $line] ne ""} { set said [string trim $line]; break }
        }
    }
    if {$said ne ""} { append reason ": $said" }
    return $reason
}

# Put the figures of a job into words for its progress line
proc ::pool::words {job figures} {
    if {[dict get $job summary] eq ""} { return "" }
    return ": [{*}[dict get $job summary] $figures]"
}

# Run a list of jobs, some at a time, each in its own run folder
#   Options: -workers N, -resume 1 to keep every job whose folder holds a finished run of the
#   same command, -prefix for the progress lines, and -echo 1 to print every line of every job.
#   Returns the figures of every job that was read, the reason of every job that failed, the
#   names of the kept jobs and the count of runs.
proc pool_run {jobs args} {
    set options [dict create -workers 1 -resume 0 -prefix pool -echo 0]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "pool: unknown option '$option' (use [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: the worker count must be a whole number of at least 1, not '$workers'"
    }
    set resume [string is true -strict [dict get $options -resume]]
    set prefix [dict get $options -prefix]
    set echo [string is true -strict [dict get $options -echo]]
    ::pool::check_jobs $jobs

    set ::pool::running [dict create]
    array unset ::pool::text
    set ::pool::ended {}
    set total [llength $jobs]
    set done 0
    set ran 0
    set figures [dict create]
    set failures [dict create]
    set kept {}
    set waiting $jobs
    while {[llength $waiting] || [dict size $::pool::running]} {

        # Start jobs up to the worker count
        while {[llength $waiting] && [dict size $::pool::running] < $workers} {
            set waiting [lassign $waiting job]
            set name [dict get $job name]
            if {$resume} {
                lassign [::pool::kept $job] finished found
                if {$finished} {
                    incr done
                    lappend kept $name
                    if {[catch {::pool::words $job $found} words]} {
                        dict set failures $name $words
                        puts "$prefix: \[$done/$total\] $name FAILED: $words"
                    } else {
                        dict set figures $name $found
                        puts "$prefix: \[$done/$total\] $name kept from the last run$words"
                    }
                    flush stdout
                    continue
                }
            }
            file delete -force [dict get $job folder] [dict get $job log]
            file mkdir [file dirname [dict get $job folder]] [file dirname [dict get $job log]]
            set log [open [dict get $job log] w]
            if {[catch {open |[concat [dict get $job command] [list 2>@1]] r} pipe]} {
                close $log
                incr done
                dict set failures $name "could not start: $pipe"
                puts "$prefix: \[$done/$total\] $name FAILED: could not start: $pipe"
                flush stdout
                continue
            }
            incr ran
            fconfigure $pipe -blocking 0
            dict set ::pool::running $pipe [dict create job $job log $log begun [clock seconds] prefix $prefix \
                echo $echo]
            set ::pool::text($pipe) ""
            fileevent $pipe readable [list ::pool::readable $pipe]
            puts "$prefix: \[$done/$total\] $name started"
            flush stdout
        }
        if {[dict size $::pool::running] == 0} { continue }

        # Wait for a job to end, then read its folder
        vwait ::pool::event
        foreach pipe $::pool::ended {
            set state [dict get $::pool::running $pipe]
            dict unset ::pool::running $pipe
            set job [dict get $state job]
            set name [dict get $job name]
            close [dict get $state log]
            set said $::pool::text($pipe)
            unset ::pool::text($pipe)
            fconfigure $pipe -blocking 1
            set status [catch {close $pipe} message closing]
            incr done
            set seconds [expr {[clock seconds] - [dict get $state begun]}]
            if {$status} {
                set reason [::pool::exit_reason $job $closing $message $said]
            } elseif {[catch {::pool::read_folder $job} found]} {
                set reason $found
            } elseif {[catch {::pool::words $job $found} words]} {
                set reason $words
            } else {
                ::pool::mark $job
                dict set figures $name $found
                puts "$prefix: \[$done/$total\] $name finished after $seconds s$words"
                flush stdout
                continue
            }
            dict set failures $name $reason
            puts "$prefix: \[$done/$total\] $name FAILED after $seconds s: $reason"
            flush stdout
        }
        set ::pool::ended {}
    }

    # Put the figures and failures in the order of the jobs
    set ordered [dict create]
    set failed [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $figures $name]} { dict set ordered $name [dict get $figures $name] }
        if {[dict exists $failures $name]} { dict set failed $name [dict get $failures $name] }
    }

    # Report every failure with its reason
    if {[dict size $failed]} {
        puts "$prefix: [dict size $failed] of $total jobs failed"
        dict for {name reason} $failed { puts "$prefix:   $name: $reason" }
        flush stdout
    }
    dict create figures $ordered failures $failed kept $kept ran $ran
}

# Read the processor time of the finished child processes from a stat line
#   The process name may hold spaces and parentheses, so the fields are counted from the last
#   closing parenthesis. The children's user and system times are the 16th and 17th fields.
proc stat_child_seconds {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} { error "pool: the stat line has no process name: '$text'" }
    set fields [string trim [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 15} { error "pool: the stat line has [llength $fields] fields after the name, not 15 or more" }
    set user [lindex $fields 13]
    set system [lindex $fields 14]
    foreach value [list $user $system $ticks] {
        if {![string is wideinteger -strict $value] || $value < 0} { error "pool: '$value' in the stat line is not a tick count" }
    }
    if {$ticks == 0} { error "pool: the clock tick rate is zero" }
    expr {double($user + $system) / $ticks}
}

# Read the processor time of this process's finished children
#   A child's time counts once it has been waited for, with that of its own waited children.
proc child_seconds {} {
    set fh [open /proc/self/stat r]
    set text [read $fh]
    close $fh
    stat_child_seconds $text [string trim [exec getconf CLK_TCK]]
}

# Read the processor time recorded in a file's line '# Processor time of the runs: N s ...'
#   A file that is missing or holds no such line gives an empty string.
proc recorded_seconds {path} {
    if {![file readable $path]} { return "" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^# Processor time of the runs: (\S+) s} $text -> seconds]} { return "" }
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "pool: the processor time '$seconds' recorded in $path is not a number of seconds"
    }
    return $seconds
}

# Worker pool tests, on stand-in jobs

source [file join [file dirname [info script]] common.tcl]
source study/pool.tcl

set dir [scratch pool]

# Write a stand-in command that counts its runs and prints a figure into its folder
#   The counter gains one line per run, so a test can tell how many jobs ran.
proc stand_in {folder counter {value 5} {status 0}} {
    list sh -c {mkdir -p "$1" && echo ran >> "$2" && echo "value = $3" > "$1/out.txt" && echo "said $3" && exit "$4"} \
        sh $folder $counter $value $status
}

# Read the figure of a stand-in's folder, failing on a garbled one
proc read_value {folder} {
    set path [file join $folder out.txt]
    if {![file readable $path]} { error "no out.txt in $folder" }
    set text [string trim [slurp $path]]
    if {![regexp {^value = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        error "garbled figure in $path: '$text'"
    }
    return $value
}

# Make the stand-in jobs of one case, each in its own folder
proc stand_in_jobs {name values {statuses {}}} {
    set base [file join $::dir $name]
    set jobs {}
    set i 0
    foreach value $values {
        set status [expr {[llength $statuses] ? [lindex $statuses $i] : 0}]
        lappend jobs [pool_job job$i [stand_in [file join $base job$i] [file join $base counter] $value $status] \
            [file join $base job$i] read_value]
        incr i
    }
    return $jobs
}

# Count the runs of one case
proc runs_of {name} {
    set path [file join $::dir $name counter]
    if {![file exists $path]} { return 0 }
    llength [split [string trim [slurp $path]] \n]
}

# Every job runs and is read

test pool-every-job {every job runs once in its own folder and its figure is read} -body {
    set result [pool_run [stand_in_jobs every {1.5 2.5 3.5}] -workers 2]
    list [dict get $result figures] [dict get $result failures] [dict get $result ran] [runs_of every]
} -result {{job0 1.5 job1 2.5 job2 3.5} {} 3 3}

test pool-printout-log {a job's printout is kept beside its folder} -body {
    pool_run [stand_in_jobs log {7}]
    string trim [slurp [file join $dir log job0.out]]
} -result {said 7}

# Failures

test pool-failed-job {a job that exits non-zero fails the pool with its name and reason} -body {
    set result [pool_run [stand_in_jobs failed {1 2 3} {0 3 0}] -workers 3]
    list [dict keys [dict get $result figures]] [dict get $result failures]
} -result {{job0 job2} {job1 {exited with status 3: said 2}}}

test pool-failed-says {the printout line that matches the job's pattern gives the reason} -body {
    set folder [file join $dir says job0]
    set command [list sh -c {mkdir -p "$1"; echo "study tt: held run still falling"; echo "done"; exit 1} sh $folder]
    set result [pool_run [list [pool_job job0 $command $folder read_value -says {^study .*$}]]]
    dict get $result failures
} -result {job0 {exited with status 1: study tt: held run still falling}}

test pool-garbled-printout {a job whose reader fails on its printout fails the pool} -body {
    set result [pool_run [stand_in_jobs garbled {4 4.O 6}]]
    list [dict keys [dict get $result figures]] [dict keys [dict get $result failures]] \
        [string match "garbled figure in *job1/out.txt: 'value = 4.O'" [dict get $result failures job1]]
} -result {{job0 job2} job1 1}

test pool-missing-folder {a job that exits cleanly but leaves no run folder fails} -body {
    set folder [file join $dir missing job0]
    set result [pool_run [list [pool_job job0 [list sh -c {echo nothing made}] $folder read_value]]]
    dict get $result failures
} -result [list job0 "the run left no folder [file join $dir missing job0]"]

test pool-not-started {a job whose command cannot start fails} -body {
    set folder [file join $dir nostart job0]
    set result [pool_run [list [pool_job job0 [list [file join $dir no_such_tool]] $folder read_value]]]
    string match "could not start: *" [dict get $result failures job0]
} -result 1

test pool-summary-garbled {a figure that the progress line cannot put into words fails its job} -body {
    set jobs [stand_in_jobs summary {2.5}]
    lset jobs 0 [dict replace [lindex $jobs 0] summary {format %d}]
    dict keys [dict get [pool_run $jobs] failures]
} -result job0

# Resume

test pool-resume-none-rerun {a resumed pool reruns no finished job} -body {
    set jobs [stand_in_jobs resume {1 2 3 4}]
    set first [pool_run $jobs -workers 2]
    set second [pool_run $jobs -workers 2 -resume 1]
    list [runs_of resume] [dict get $second ran] [dict get $second kept] [dict get $second figures]
} -result {4 0 {job0 job1 job2 job3} {job0 1 job1 2 job2 3 job3 4}}

test pool-resume-changed-failed {a resumed pool reruns only the failed job and the one whose command changed} -body {
    set first [pool_run [stand_in_jobs rerun {1 2 3} {0 1 0}] -workers 3]
    set second [pool_run [stand_in_jobs rerun {1 2 9}] -workers 3 -resume 1]
    list [runs_of rerun] [dict get $second ran] [dict get $second kept] [dict get $second figures] \
        [dict get $second failures]
} -result {5 2 job0 {job0 1 job1 2 job2 9} {}}

test pool-resume-unreadable {a finished job whose folder no longer reads is run again} -body {
    set jobs [stand_in_jobs unreadable {1 2}]
    pool_run $jobs
    file delete [file join $dir unreadable job1 out.txt]
    set second [pool_run $jobs -resume 1]
    list [runs_of unreadable] [dict get $second kept]
} -result {3 job0}

test pool-no-resume-reruns {without resume every job runs again} -body {
    set jobs [stand_in_jobs again {1 2}]
    pool_run $jobs
    pool_run $jobs
    runs_of again
} -result 4

# Worker count

test pool-workers-within {one worker is the least that runs} -body {
    dict get [pool_run [stand_in_jobs one {8}] -workers 1] figures
} -result {job0 8}

test pool-workers-past {no worker fails before any job runs} -body {
    list [catch {pool_run [stand_in_jobs none {8}] -workers 0} message] $message [runs_of none]
} -result {1 {pool: the worker count must be a whole number of at least 1, not '0'} 0}

test pool-workers-garbled {a worker count that is not a whole number fails} -body {
    list [catch {pool_run [stand_in_jobs half {8}] -workers 1.5} message] $message
} -result {1 {pool: the worker count must be a whole number of at least 1, not '1.5'}}

test pool-workers-at-once {no more jobs run at once than the worker count} -body {
    set base [file join $dir at_once]
    file mkdir [file join $base marks]
    set jobs {}
    foreach i {0 1 2 3 4 5} {
        set folder [file join $base job$i]
        set command [list sh -c {mkdir -p "$1" && touch "$2/$3" && n=$(ls "$2" | wc -l) && sleep 0.3 \
            && rm "$2/$3" && echo "value = $n" > "$1/out.txt"} sh $folder [file join $base marks] job$i]
        lappend jobs [pool_job job$i $command $folder read_value]
    }
    set result [pool_run $jobs -workers 2]
    set most [tcl::mathfunc::max {*}[dict values [dict get $result figures]]]
    list [dict size [dict get $result figures]] [expr {$most <= 2}]
} -result {6 1}

# Jobs that cannot share a pool

test pool-shared-folder {two jobs in one run folder fail before any runs} -body {
    set folder [file join $dir shared job]
    set jobs [list [pool_job a [stand_in $folder [file join $dir shared counter]] $folder read_value] \
        [pool_job b [stand_in $folder [file join $dir shared counter]] $folder read_value]]
    list [catch {pool_run $jobs} message] [string match "pool: jobs a and b share the run folder *" $message] \
        [runs_of shared]
} -result {1 1 0}

test pool-shared-name {two jobs of one name fail} -body {
    set jobs [stand_in_jobs named {1 2}]
    lset jobs 1 [dict replace [lindex $jobs 1] name job0]
    list [catch {pool_run $jobs} message] $message
} -result {1 {pool: two jobs are named job0}}

test pool-unknown-option {an unknown option fails} -body {
    list [catch {pool_run {} -threads 2} message] $message
} -result {1 {pool: unknown option '-threads' (use -workers, -resume, -prefix, -echo)}}

# Progress lines

test pool-progress {the pool prints each job as it starts and ends, with the count done} -body {
    set script [file join $dir progress.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $::root study pool.tcl]]
    puts $fh [list proc slurp {path} [info body slurp]]
    puts $fh [list proc read_value {folder} [info body read_value]]
    puts $fh [list set jobs [stand_in_jobs progress {1 2} {0 2}]]
    puts $fh {pool_run $jobs -workers 1 -prefix stand-in}
    close $fh
    set lines [split [string trim [exec tclsh $script]] \n]
    list [lindex $lines 0] [regexp {^stand-in: \[1/2\] job0 finished after \d+ s$} [lindex $lines 1]] \
        [lindex $lines 2] [regexp {^stand-in: \[2/2\] job1 FAILED after \d+ s: exited with status 2: said 2$} \
        [lindex $lines 3]] [lrange $lines 4 end]
} -result {{stand-in: [0/2] job0 started} 1 {stand-in: [1/2] job1 started} 1 {{stand-in: 1 of 2 jobs failed} {stand-in:   job1: exited with status 2: said 2}}}

# Processor time of finished children

# Make a stat line with the given process name and the children's user and system ticks
#   The process's own user and system ticks and the fields after them differ, so a test tells a
#   field taken one place off.
proc stat_line {name user system} {
    concat 4242 ($name) S 1 4242 4242 0 -1 4194304 100 0 0 0 7 9 $user $system 20 0 1 0 55 1000 200
}

test pool-stat-children {the children's user and system ticks are summed at the tick rate} -body {
    list [stat_child_seconds [stat_line tclsh 250 50] 100] [stat_child_seconds [stat_line tclsh 300 0] 100] \
        [stat_child_seconds [stat_line tclsh 0 300] 100] [stat_child_seconds [stat_line tclsh 250 50] 250]
} -result {3.0 3.0 3.0 1.2}

test pool-stat-name-parentheses {a process name with spaces and parentheses is read past} -body {
    stat_child_seconds [stat_line {a b) S 9 (c} 120 30] 100
} -result 1.5

test pool-stat-garbled {a stat line that is cut, has no name or holds no tick count fails} -body {
    list [catch {stat_child_seconds "4242 tclsh S 1 2 3" 100}] \
        [catch {stat_child_seconds [lrange [stat_line tclsh 1 1] 0 15] 100}] \
        [catch {stat_child_seconds [stat_line tclsh 1.5 1] 100}] \
        [catch {stat_child_seconds [stat_line tclsh 1 1] 0}] \
        [catch {stat_child_seconds "" 100}]
} -result {1 1 1 1 1}

test pool-child-seconds-second-count {the time read for a busy child agrees with the child's own count} -body {
    set before [child_seconds]
    set said [exec bash -c {i=0; while ((i < 400000)); do ((i++)); done; times}]
    set spent [expr {[child_seconds] - $before}]
    regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s} $said -> um us sm ss
    set own [expr {60 * $um + $us + 60 * $sm + $ss}]
    puts "  busy child: $own s by its own count, $spent s read here"
    list [expr {$own > 0.2}] [expr {abs($spent - $own) <= 0.05 + 0.2 * $own}]
} -result {1 1}

test pool-recorded-seconds {a recorded processor time is read back, and a missing one is empty} -body {
    set path [file join $dir recorded.warm]
    set fh [open $path w]
    puts $fh "# Settled levels"
    puts $fh "# Processor time of the runs: 5123 s on 2026-12-24, 10 of 10 conditions run"
    puts $fh "netlist 0123"
    close $fh
    set bare [file join $dir bare.warm]
    set fh [open $bare w]
    puts $fh "netlist 0123"
    close $fh
    list [recorded_seconds $path] [recorded_seconds $bare] [recorded_seconds [file join $dir no_such.warm]]
} -result {5123 {} {}}

test pool-recorded-seconds-garbled {a recorded processor time that is not a number fails} -body {
    set path [file join $dir garbled.warm]
    set fh [open $path w]
    puts $fh "# Processor time of the runs: 51x3 s on 2026-12-24"
    close $fh
    catch {recorded_seconds $path}
} -result 1

cleanupTests

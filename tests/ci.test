# CI script tests

source [file join [file dirname [info script]] common.tcl]

set dir [scratch ci]

test ci-tools-present {the tool check passes on this machine} -body {
    exec /bin/bash .ci/run --check-tools
} -result {}

test ci-tool-missing {a missing tool stops CI with its name} -body {
    set path_save $::env(PATH)
    set ::env(PATH) $dir
    set status [catch {exec /bin/bash .ci/run --check-tools} output]
    set ::env(PATH) $path_save
    list $status [string match "*missing tool: magic is not on PATH*" $output]
} -result {1 1}

test ci-view-tools-missing {a missing xschem or openvaf stops CI with its name, the others being present} -body {
    set result {}
    foreach absent {xschem openvaf} {
        set bin [file join $dir bin_$absent]
        file delete -force $bin
        file mkdir $bin
        foreach tool {magic netgen ngspice tclsh signoff make patch xschem openvaf dirname} {
            if {$tool ne $absent} { file link -symbolic [file join $bin $tool] [auto_execok $tool] }
        }
        set path_save $::env(PATH)
        set ::env(PATH) $bin
        set status [catch {exec /bin/bash .ci/run --check-tools} output]
        set ::env(PATH) $path_save
        lappend result $status [string match "*missing tool: $absent is not on PATH*" $output] \
            [regexp -all {missing tool} $output]
    }
    set result
} -result {1 1 1 1 1 1}

test ci-kit-missing {a kit root without sky130A stops CI} -body {
    set kit_save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $dir nokit]
    set status [catch {exec /bin/bash .ci/run --check-tools} output]
    set ::env(PDK_ROOT) $kit_save
    list $status [string match "*PDK_ROOT does not hold sky130A*" $output]
} -result {1 1}

test ci-runner-garbled-misses {the runner refuses a garbled list of misses} -body {
    set misses [file join $dir misses]
    set fh [open $misses w]
    puts $fh "only-a-name"
    close $fh
    set status [catch {exec tclsh tests/all.tcl -misses $misses -files tests/none.test} output]
    list $status [string match "*line 1 is not 'test-name reason'*" $output]
} -result {1 1}

test ci-runner-missing-misses {the runner refuses a missing list of misses} -body {
    set status [catch {exec tclsh tests/all.tcl -misses [file join $dir absent]} output]
    list $status [string match "*cannot read the list of misses*" $output]
} -result {1 1}

test ci-runner-no-files {the runner refuses a pattern that matches no test file} -body {
    set status [catch {exec tclsh tests/all.tcl -files [file join $dir *.test]} output]
    list $status [string match "*no test files match*" $output]
} -result {1 1}

test ci-no-shared {CI never names the shared folder} -body {
    string match {*../shared*} [slurp .ci/run]
} -result 0

# Sign-off configurations, one at a time

# The design configurations: each file that includes a locked limits file
proc design_runs {} {
    set designs {}
    foreach path [lsort [glob signoff/*.toml]] {
        if {[string match *.limits.toml $path]} { continue }
        if {[regexp -line {^include = .*\.limits\.toml"} [slurp $path]]} {
            lappend designs signoff-[file rootname [file tail $path]]
        }
    }
    return $designs
}

test ci-signoff-one-at-a-time {make signoff runs every design configuration, one after another} -body {
    set output [exec make -n signoff 2>@1]
    if {![regexp -line {^for run in (.*); do make \$run \|\| status=1; done; \\$} $output -> targets]} {
        error "make signoff runs no configurations one after another: $output"
    }
    list [lsort $targets] [design_runs]
} -result {{signoff-sd_pump signoff-vpp_monitor signoff-xc_pump signoff-xc_pump_13m56} {signoff-sd_pump signoff-vpp_monitor signoff-xc_pump signoff-xc_pump_13m56}}

test ci-test-beside {make test runs one configuration on one core beside the tests and every other one alone after them} -body {
    set output [exec make -n test 2>@1]
    if {![regexp -line {^make -j2 -k --output-sync=target tcltest-run check-rings (\S+) SIGNOFF_FLAGS="-j 1" \|\| status=1; \\$} \
            $output -> beside]} {
        error "make test runs no configuration beside the tests: $output"
    }
    if {![regexp -line {^for run in (.*); do make \$run \|\| status=1; done; \\$} $output -> alone]} {
        error "make test runs no configurations alone: $output"
    }
    list $beside [lsort [concat $beside $alone]] [design_runs] [regexp {signoff run signoff/sd_pump.toml -j 1\n} $output]
} -result {signoff-sd_pump {signoff-sd_pump signoff-vpp_monitor signoff-xc_pump signoff-xc_pump_13m56} {signoff-sd_pump signoff-vpp_monitor signoff-xc_pump signoff-xc_pump_13m56} 1}

test ci-signoff-timed {each configuration's sign-off prints its run and processor time} -body {
    set output [exec make -n signoff-vpp_monitor 2>@1]
    regexp {/usr/bin/time -f "signoff run signoff/vpp_monitor.toml took %e s, and %U s user} $output
} -result 1

cleanupTests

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

cleanupTests

# ------------------------------------------------------------------------------
# runner.test  Test runner on broken, failing, skipped and empty cases
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]

# Exit status and closing line of the runner on one case folder
proc run_case {name} {
    set status [catch {
        exec tclsh [file join $::root tests run.tcl] [file join tests cases runner $name] 2>@1
    } output]
    set closing [lsearch -all -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}]
    return [list $status [lindex $closing end]]
}

test runner-broken "a test file that does not parse fails the run" -body {
    run_case broken
} -result {1 {0 passed, 1 failed}}

test runner-failing "a failing test fails the run and is counted" -body {
    run_case failing
} -result {1 {1 passed, 1 failed}}

test runner-skipped "a skipped test counts as failed" -body {
    run_case skipped
} -result {1 {1 passed, 1 failed}}

test runner-empty "a folder with no test files fails the run" -body {
    run_case empty
} -result {1 {0 passed, 1 failed}}

cleanupTests

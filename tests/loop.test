# ------------------------------------------------------------------------------
# loop.test  Code-step study: codes and frequency reading
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench loop code_step.tcl]
set cases [file join $root tests cases loop]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    catch {code_step::finish [list $name $channel]} result
    return $result
}

test levels-0 "Length 0 holds pairs 1 to 4 and turns at pair 4" -body {
    code_step::levels 0
} -result {1 0 1 0 1 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test levels-7 "Length 7 holds every pair and turns at pair 11" -body {
    code_step::levels 7
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1}

test control-step "a control that changes level steps at the given time" -body {
    code_step::control 0 1 30.0
} -result "pwl(0 0 30.0n 0 30.02n {vdd})"

test frequency "a printed frequency is read" -body {
    read_case frequency.txt
} -result {frequency.txt 1.235621e+02}

test frequency-missing "a run that printed no frequency fails" -body {
    read_case no_frequency.txt
} -result "no_frequency.txt: no frequency in the ngspice output"

test frequency-garbled "a garbled frequency fails" -body {
    read_case garbled.txt
} -result "garbled.txt: frequency '1.23x5e+02' is not a positive number"

cleanupTests

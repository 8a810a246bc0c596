# ------------------------------------------------------------------------------
# fault_span.test  Span report of the undersized tri-state fault
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench tro fault_span.tcl]
set cases [file join $root tests cases fault_span]

proc case {name} {
    return [file join $::cases $name]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Runs the report as CI does, with ARGS added, and returns its exit status
# and its output
proc report {args} {
    set command [list [info nameofexecutable] [file join $::root bench tro fault_span.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
test limit-read {the span row's bound is read from the limits file} -body {
    faultspan::span_min [case limits.toml]
} -result 2.0

test limit-project {the project's limits file gives the span row's bound} -body {
    faultspan::span_min [file join $root signoff tro.limits.toml]
} -result 2.0

foreach {name file pattern} {
    no-min   limits_no_min.toml  {*the span row has no min}
    no-span  limits_no_span.toml {*has 0 span rows, not one}
    two      limits_two.toml     {*has 2 span rows, not one}
    missing  limits_gone.toml    {limits file not found: *limits_gone.toml}
} {
    test limit-$name "a limits file case fails: $name" -body {
        failure {faultspan::span_min [case $file]}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
test log-read {a log gives its three spans} -body {
    faultspan::spans [case fault/ss/run.txt]
} -result {span0 2.6330000000e+00 span7 1.9270000000e+00 span 1.9270000000e+00}

foreach {name file pattern} {
    garbled   garbled.txt   {*span7 is 'abc', not a positive number}
    negative  negative.txt  {*span7 is '-2.1', not a positive number}
    no-span7  no_span7.txt  {*has no span7}
    twice     twice.txt     {*prints span7 twice}
    not-least not_least.txt {*span is not the smaller of span0 and span7}
    missing   gone.txt      {span log not found: *gone.txt}
} {
    test log-$name "a log case fails: $name" -body {
        failure {faultspan::spans [case $file]}
    } -match glob -result $pattern
}

test runs-missing-corner {a corner without a log fails} -body {
    failure {faultspan::runs [case clean] run.log}
} -match glob -result {span log not found: *clean/tt/run.log}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
test judge-least-first {the least span is found when it comes first} -body {
    set found [faultspan::judge {tt {span 1.90} ss {span 1.95}} 2.0]
    list [dict get $found least] [dict get $found corner] [dict get $found missed]
} -result {1.90 tt {}}

test judge-least-last {the least span is found when it comes last} -body {
    set found [faultspan::judge {tt {span 1.95} ss {span 1.90}} 2.0]
    list [dict get $found least] [dict get $found corner] [dict get $found missed]
} -result {1.90 ss {}}

test judge-just-below {a span just below the bound is below the row} -body {
    dict get [faultspan::judge {tt {span 1.9999}} 2.0] missed
} -result {}

test judge-at-bound {a span at the bound is not below the row} -body {
    dict get [faultspan::judge {tt {span 1.9} ss {span 2.0} ff {span 2.0001}} 2.0] missed
} -result {ss ff}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
test command-table {the report prints every corner and the least faulty span} -body {
    lassign [report -clean [case clean] -fault [case fault] -limits [case limits.toml] -log run.txt] status output
    list $status [regexp -line {^ss\s+2\.6300\s+2\.3190\s+2\.6330\s+1\.9270\s+3\.65$} $output] \
        [regexp -line {^least faulty span 1\.9270 at ss$} $output] \
        [regexp -line {^below the row at every corner$} $output]
} -result {0 1 1 1}

test command-no-fault-run {the report fails without the fault's logs} -body {
    report -clean [case clean] -fault [case gone] -limits [case limits.toml] -log run.txt
} -match glob -result {1 {fault_span: span log not found: *gone/tt/run.txt*}}

test command-bad-option {an unknown option fails} -body {
    lindex [report -corner tt] 0
} -result 1

cleanupTests

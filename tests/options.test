# ------------------------------------------------------------------------------
# options.test  Command-line options of the bench scripts
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench options.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
test options-defaults {no option keeps every setting} -body {
    options::parse {} {jobs 2 out table.csv}
} -result {jobs 2 out table.csv}

test options-given {a given value replaces the setting and keeps the others} -body {
    options::parse {-out other.csv} {jobs 2 out table.csv}
} -result {jobs 2 out other.csv}

test options-last {the later of two values of one option stands} -body {
    options::parse {-jobs 3 -jobs 5} {jobs 2}
} -result {jobs 5}

test options-list {a value may be a list} -body {
    options::parse {-codes {3 7 7 7}} {codes {} jobs 2}
} -result {codes {3 7 7 7} jobs 2}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
test options-unknown {an option that is no setting fails and lists the options} -body {
    failure {options::parse {-step 1} {depth 138 jobs 2 out table.csv}}
} -result {unknown option -step (use -depth, -jobs or -out)}

test options-unknown-one {the list of a single option} -body {
    failure {options::parse {-tabel x.csv} {table t.csv}}
} -result {unknown option -tabel (use -table)}

test options-no-value {an option at the end without its value fails} -body {
    failure {options::parse {-jobs 3 -out} {jobs 2 out table.csv}}
} -result {option -out needs a value}

test options-bare-word {a word that is no option fails} -body {
    failure {options::parse {table.csv} {table t.csv}}
} -result {unknown option table.csv (use -table)}

cleanupTests

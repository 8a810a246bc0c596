# ------------------------------------------------------------------------------
# path_depth.test  Path depth margins against the TRO's end codes
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench path depth.tcl]
set cases [file join $root tests cases path_depth]
lassign [table::read_table [file join $root tests cases path_table good.csv]] - rows

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    return [file join $::cases $name.csv]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# TRO figures at ratios to the path: Length 3 at SHORT below or above
# everywhere, Length 7 at LONG; EXCEPTIONS gives "key length ratio" triples
proc tro {short long {exceptions {}}} {
    set found [dict create]
    dict for {key row} $::rows {
        set f_path [dict get $row f_path_mhz]
        dict set found [list {*}$key 3 7] [expr {$f_path * (1 + $short)}]
        dict set found [list {*}$key 7 7] [expr {$f_path * (1 + $long)}]
    }
    foreach {key length ratio} $exceptions {
        set f_path [dict get $::rows $key f_path_mhz]
        dict set found [list {*}$key $length 7] [expr {$f_path * (1 + $ratio)}]
    }
    return $found
}

# Greatest ratios in % and the rule, for one process
proc summary {margins process} {
    set found [dict get $margins $process]
    return [list [format %.3f [expr {100 * [lindex [dict get $found short] 0]}]] \
        [lindex [dict get $found short] 1] \
        [format %.3f [expr {100 * [lindex [dict get $found long] 0]}]] \
        [lindex [dict get $found long] 1] [dict get $found holds]]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
test margins-hold {Length 3 above at one condition and Length 7 2 % below hold} -body {
    summary [depth::margins [tro -0.05 -0.03 {{ss 1.08 125} 3 0.001 {ss 1.14 27} 7 -0.02}] $::rows] ss
} -result {0.100 {ss 1.08 125} -2.000 {ss 1.14 27} 1}

test margins-short-at-path {Length 3 at most level with the path fails} -body {
    summary [depth::margins [tro -0.05 -0.03 {{sf 1.32 27} 3 0.0 {sf 1.14 27} 7 -0.02}] $::rows] sf
} -result {0.000 {sf 1.32 27} -2.000 {sf 1.14 27} 0}

test margins-short-just-above {Length 3 just above the path at one condition holds} -body {
    lindex [summary [depth::margins [tro -0.05 -0.02 {{sf 1.32 27} 3 0.00001}] $::rows] sf] end
} -result 1

test margins-long-just-past {Length 7 0.99 % below the path at one condition fails} -body {
    summary [depth::margins [tro -0.05 -0.02 {{ff 1.20 -40} 7 -0.0099 {ff 1.26 125} 3 0.05}] $::rows] ff
} -result {5.000 {ff 1.26 125} -0.990 {ff 1.20 -40} 0}

test margins-long-just-inside {Length 7 1.01 % below the path at one condition holds} -body {
    summary [depth::margins [tro -0.05 -0.02 {{ff 1.20 -40} 7 -0.0101 {ff 1.26 125} 3 0.05}] $::rows] ff
} -result {5.000 {ff 1.26 125} -1.010 {ff 1.20 -40} 1}

test margins-other-corner {a fault at one corner leaves the others holding} -body {
    set margins [depth::margins [tro 0.05 -0.02 {{ff 1.20 -40} 7 -0.0099}] $::rows]
    lmap process {tt ss ff sf fs} {dict get $margins $process holds}
} -result {1 1 0 1 1}

test margins-order-first {the greatest is found when it comes first} -body {
    set tro [tro -0.05 -0.03 {{tt 1.08 -40} 3 0.02 {tt 1.32 125} 3 0.01 {tt 1.08 -40} 7 -0.011 {tt 1.32 125} 7 -0.02}]
    summary [depth::margins $tro $::rows] tt
} -result {2.000 {tt 1.08 -40} -1.100 {tt 1.08 -40} 1}

test margins-order-last {the greatest is found when it comes last} -body {
    set tro [tro -0.05 -0.03 {{tt 1.08 -40} 3 0.01 {tt 1.32 125} 3 0.02 {tt 1.08 -40} 7 -0.02 {tt 1.32 125} 7 -0.011}]
    summary [depth::margins $tro $::rows] tt
} -result {2.000 {tt 1.32 125} -1.100 {tt 1.32 125} 1}

test margins-missing-code {a condition without Length 7 fails} -body {
    set tro [dict remove [tro 0.05 -0.02] {fs 1.14 125 7 7}]
    failure {depth::margins $tro $::rows}
} -result {TRO figures: no Length 7, Sensitivity 7 at fs 1.14 125}

test margins-missing-row {a path table without a condition fails} -body {
    failure {depth::margins [tro 0.05 -0.02] [dict remove $::rows {sf 1.26 -40}]}
} -result {path table: no row for sf 1.26 -40}

# ------------------------------------------------------------------------------
# TRO figures
# ------------------------------------------------------------------------------
test read-good {comment lines are read for the checksum and supplies keyed as in the table} -body {
    depth::read_tro [case two_rows]
} -result [list [string repeat 5a 32] {{tt 1.20 27 3 7} 76.5000 {tt 1.20 27 7 7} 57.2000}]

test netlist-same {figures of the netlist given pass} -body {
    set netlist [file join $::cases stub_netlist.spice]
    failure {depth::check_netlist [digest::file $netlist] $netlist}
} -result {no error}

test netlist-other {figures of another netlist fail} -body {
    failure {depth::check_netlist [lindex [depth::read_tro [case two_rows]] 0] [file join $::cases stub_netlist.spice]}
} -match glob -result {TRO figures were run on another netlist than *stub_netlist.spice; run the sweep again}

test netlist-no-sum {figures without a netlist checksum fail} -body {
    failure {depth::check_netlist [lindex [depth::read_tro [case short_header]] 0] [file join $::cases stub_netlist.spice]}
} -result {TRO figures: no netlist checksum in the header}

test netlist-missing {a missing netlist fails} -body {
    failure {depth::check_netlist [string repeat 5a 32] [file join $::cases none.spice]}
} -match glob -result {extracted TRO netlist not found: *}

foreach {name pattern} {
    duplicate    {TRO figures: tt 1.20 27 3 7 listed twice}
    garbled      {TRO figures: cannot read row 'tt,1.2,27,3,7,76.5O00,13.07190'}
    no_frequency {TRO figures: no f_tro_mhz column in *}
    short_row    {TRO figures: row 'tt,1.2,27,3,7,76.5000' has 6 fields, not 7}
    negative     {TRO figures: f_tro is not positive in row*}
    none         {TRO figures not found: *}
} {
    test read-$name "the $name case fails" -body {
        failure {depth::read_tro [case $name]}
    } -match glob -result $pattern
}

cleanupTests

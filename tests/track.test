# ------------------------------------------------------------------------------
# track.test  Track bench: code table, header, margins and failures
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench tro track.tcl]
set cases [file join $root tests cases track]
file mkdir [file join $root build tests track]
configure -tmpdir [file join $root build tests track]

proc case {name} {
    return [file join $::cases $name]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the bench as signoff would, with ARGS added, and returns its exit
# status and its last line of error output
proc bench {args} {
    set command [list [info nameofexecutable] [file join $::root bench tro track.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------
test code-found {a corner's code is read from the table} -body {
    list [track::code [case codes.tcl] tt] [track::code [case codes.tcl] ss]
} -result {{5 3} {6 1}}

foreach {name file corner pattern} {
    no-corner  codes.tcl         ff    {*has no code for corner ff}
    garbled    codes_garbled.tcl tt    {*cannot be read: missing close-brace}
    range      codes_range.tcl   tt    {*the code of corner tt is '8 3', not two codes from 0 to 7}
    none       codes_none.tcl    tt    {*sets no codes}
    missing    codes_gone.tcl    tt    {code table not found: *codes_gone.tcl}
} {
    test code-$name "a code table case fails: $name" -body {
        failure {track::code [case $file] $corner}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
test header-supply {only the supply line of signoff's header changes} -body {
    set text [read_case header.spice]
    set other [split [track::header_at $text 1.32] \n]
    set lines [split $text \n]
    list [llength $other] [lindex $other 4] [lrange $other 0 3] [expr {[lrange $lines 0 3] eq [lrange $other 0 3]}]
} -result [list 6 {.param vdd=1.32} [lrange [split [read_case header.spice] \n] 0 3] 1]

test header-two {a header that sets the supply twice fails} -body {
    failure {track::header_at [read_case header_two.spice] 1.32}
} -result {signoff's header has 2 lines that set vdd, not one}

test header-none {a header that does not set the supply fails} -body {
    failure {track::header_at "* tt\n.temp 27\n" 1.32}
} -result {signoff's header has 0 lines that set vdd, not one}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# Hand calculation: (50 - 48) / 50 = 4 %, (80 - 76) / 80 = 5 %,
# (100 - 97) / 100 = 3 %
test margins-hand {margins from made-up frequencies, least and greatest} -body {
    set found [track::margins {1.08 50.0 1.20 80.0 1.32 100.0} {1.08 48.0 1.20 76.0 1.32 97.0}]
    list [format %.6f [dict get $found min]] [dict get $found min_vdd] \
        [format %.6f [dict get $found max]] [dict get $found max_vdd]
} -result {3.000000 1.32 5.000000 1.20}

test margins-order {the same margins given in the other order} -body {
    set found [track::margins {1.32 100.0 1.20 80.0 1.08 50.0} {1.32 97.0 1.20 76.0 1.08 48.0}]
    list [format %.6f [dict get $found min]] [dict get $found min_vdd] \
        [format %.6f [dict get $found max]] [dict get $found max_vdd]
} -result {3.000000 1.32 5.000000 1.20}

test margins-swapped {unequal margins swapped between supplies} -body {
    set found [track::margins {1.08 100.0 1.32 100.0} {1.08 95.0 1.32 99.0}]
    set other [track::margins {1.08 100.0 1.32 100.0} {1.08 99.0 1.32 95.0}]
    list [dict get $found min_vdd] [dict get $found max_vdd] [dict get $other min_vdd] [dict get $other max_vdd]
} -result {1.32 1.08 1.08 1.32}

# A TRO 0.001 % above its path gives a least margin just below zero, which
# the track_below row (min 0) fails
test margins-below-zero {a TRO just faster than its path gives a negative margin} -body {
    set found [track::margins {1.08 50.0 1.20 80.0} {1.08 50.0005 1.20 70.0}]
    list [format %.4f [dict get $found min]] [expr {[dict get $found min] < 0}]
} -result {-0.0010 1}

foreach {name path tro pattern} {
    missing  {1.08 50.0 1.20 80.0} {1.08 48.0}                {no TRO frequency at 1.20 V}
    garbled  {1.08 50.0 1.20 80.0} {1.08 48.0 1.20 76.0x}     {TRO frequency at 1.20 V cannot be read: '76.0x'}
    zero     {1.08 50.0 1.20 80.0} {1.08 48.0 1.20 0}         {TRO frequency at 1.20 V cannot be read: '0'}
    infinite {1.08 50.0 1.20 80.0} {1.08 48.0 1.20 Inf}       {TRO frequency at 1.20 V cannot be read: 'Inf'}
    path     {1.08 50.0 1.20 nan}  {1.08 48.0 1.20 76.0}      {path frequency at 1.20 V cannot be read: 'nan'}
    extra    {1.08 50.0}           {1.08 48.0 1.20 76.0}      {TRO frequencies at 2 supplies, path at 1}
    empty    {}                    {}                         {no path frequency}
} {
    test margins-$name "margins fail: $name" -body {
        failure {track::margins $path $tro}
    } -result $pattern
}

# ------------------------------------------------------------------------------
# Probes from the sweep table
# ------------------------------------------------------------------------------
test probes-read {probe periods by condition and the netlist checksum} -body {
    lassign [track::read_probes [case sweep.csv]] sum probes
    list [string length $sum] $probes
} -result {64 {{tt 1.20 27} 4.71915 {ss 1.08 125} 7.72993}}

test probes-same-circuit {a netlist that holds the swept circuit takes the table's probes} -body {
    track::probes [case sweep.csv] [case run_tro.spice] [case swept_tro.spice]
} -result {{tt 1.20 27} 4.71915 {ss 1.08 125} 7.72993}

test probes-other-circuit {a netlist with another circuit probes} -body {
    track::probes [case sweep.csv] [case other_tro.spice] [case swept_tro.spice]
} -result {}

test probes-other-extracted {an extracted netlist that the table does not name probes} -body {
    track::probes [case sweep.csv] [case other_tro.spice] [case other_tro.spice]
} -result {}

test probes-no-extracted {no extracted netlist probes} -body {
    track::probes [case sweep.csv] [case run_tro.spice] [case gone_tro.spice]
} -result {}

foreach {name file pattern} {
    no-sum     sweep_no_sum.csv    {TRO figures: no netlist checksum in *sweep_no_sum.csv}
    two        sweep_two.csv       {TRO figures: two probe periods at tt 1.20 27 in *}
    garbled    sweep_garbled.csv   {TRO figures: cannot read row 'tt,1.20,27,3,7,76.2532,13.11420,4.7e-9,*' in *}
    no-column  sweep_no_column.csv {TRO figures: no probe_period_ns column in *}
    short-row  sweep_short_row.csv {TRO figures: row '*' has 7 fields, not 13}
    long-probe sweep_long_probe.csv {TRO figures: cannot read row 'ss,1.08,-40,7,7,20.1000,49.75120,10.12345,*' in *}
    missing    sweep_gone.csv      {TRO figures not found: *sweep_gone.csv}
} {
    test probes-$name "a sweep table case fails: $name" -body {
        failure {track::read_probes [case $file]}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# The bench as a command
# ------------------------------------------------------------------------------
test settings-no-temp {the bench needs the corner's temperature} -body {
    failure {track::settings {-corner tt}}
} -match glob -result {temp must be a number, not ''*}

test run-no-code {the bench exits non-zero when the corner has no code} -body {
    bench -corner ff -temp -40 -codes [case codes.tcl] -netlist [case broken_tro.spice] \
        -dir [file join [temporaryDirectory] no_code]
} -match glob -result {1 {track: code table * has no code for corner ff}}

test run-ngspice-fails {the bench exits non-zero when ngspice fails} -body {
    bench -corner tt -temp 27 -codes [case codes.tcl] -netlist [case broken_tro.spice] \
        -dir [file join [temporaryDirectory] ngspice_fails]
} -match glob -result {1 {track: ngspice*}}

test run-header-two {the bench exits non-zero on a header it cannot set} -body {
    bench -corner ss -temp 125 -codes [case codes.tcl] -netlist [case broken_tro.spice] \
        -header [case header_two.spice] -dir [file join [temporaryDirectory] header_two]
} -result {1 {track: signoff's header has 2 lines that set vdd, not one}}

cleanupTests

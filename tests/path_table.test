# ------------------------------------------------------------------------------
# path_table.test  Path table reader, checksums and point check
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench path table.tcl]
set cases [file join $root tests cases path_table]
set scratch [file join $root build tests path_table]
file mkdir $scratch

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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The good case's rows under a header of the inputs found now, with the
# chain's own depth; SUMS replaces checksums by name
proc current_table {name {sums {}}} {
    set found [table::inputs $::chain::depth]
    set lines [list "# Critical-path f_path at every condition, a test case built by path_table.test" \
        "# command tclsh bench/path/table.tcl write -depth $::chain::depth" "# depth $::chain::depth"]
    foreach {input sum} $found {
        if {[dict exists $sums $input]} {
            set sum [dict get $sums $input]
        }
        lappend lines "# sha256 $sum $input"
    }
    foreach line [split [read_text [case good]] \n] {
        if {$line ne "" && ![string match "#*" $line]} {
            lappend lines $line
        }
    }
    set path [file join $::scratch $name.csv]
    write_text $path [join $lines \n]\n
    return $path
}

# Runs the check with the point's run replaced by a given f_path
proc check_with {path f_path} {
    rename fpath::run_condition saved_run_condition
    proc fpath::run_condition {settings} [list return [dict create f_path_mhz $f_path]]
    try {
        return [failure {table::check [list -table $path]}]
    } finally {
        rename fpath::run_condition {}
        rename saved_run_condition fpath::run_condition
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
test read-good {the good case reads as 75 rows with its header} -body {
    lassign [table::read_table [case good]] header rows
    list [dict size $rows] [dict get $header depth] [dict size [dict get $header sums]] \
        [dict get $rows {tt 1.20 27} f_path_mhz]
} -result {75 100 15 86.2069}

test read-lookup {f_path of one condition} -body {
    table::f_path [case good] ss 1.32 125
} -result [format %.4f [expr {1e6 / (10000.0 + 200 * 30)}]]

test read-missing-file {a table that is not there fails} -body {
    failure {table::read_table [file join $::cases none.csv]}
} -match glob -result {path table not found:*}

foreach {name pattern} {
    missing_point   {path table: no row for tt 1.20 27}
    duplicate_point {path table: condition tt 1.20 27 listed twice}
    short_row       {path table: row 'tt,1.20,27,99.0000' has 4 fields, not 11}
    garbled_row     {path table: cannot read row*}
    garbled_header  {path table: cannot read header line '# sha256 not-a-checksum chain'}
    no_columns      {path table: cannot read header line 'tt,1.08,-40,*}
    period_mismatch {path table: f_path and period disagree*}
} {
    test read-$name "the $name case fails" -body {
        failure {table::read_table [case $name]}
    } -match glob -result $pattern
}

test read-empty {an empty table fails} -body {
    set path [file join $::scratch empty.csv]
    write_text $path ""
    failure {table::read_table $path}
} -result {path table: header has no title line}

# ------------------------------------------------------------------------------
# Checksums
# ------------------------------------------------------------------------------
test sums-same {inputs found twice give the same checksums} -body {
    expr {[table::inputs 12] eq [table::inputs 12]}
} -result 1

test sums-depth {another depth changes the chain's checksum only} -body {
    set other [table::inputs 13]
    set changed {}
    dict for {name sum} [table::inputs 12] {
        if {$sum ne [dict get $other $name]} {
            lappend changed $name
        }
    }
    set changed
} -result chain

test sums-changed {a header checksum that differs fails by name} -body {
    set found [table::inputs 12]
    set header [dict create sums [dict replace $found bench/path/decks.tcl [string repeat 0 64]]]
    table::changed_inputs $header $found
} -result {{input bench/path/decks.tcl changed since the table was written}}

test sums-missing {an input absent from the header fails} -body {
    set found [table::inputs 12]
    table::changed_inputs [dict create sums [dict remove $found ngspice]] $found
} -result {{input ngspice has no checksum in the header}}

test sums-extra {a header input that is not an input fails} -body {
    set found [table::inputs 12]
    table::changed_inputs [dict create sums [dict replace $found kit/other.lib [string repeat 1 64]]] $found
} -result {{header lists kit/other.lib, which is not an input}}

test sums-missing-file {an input file that is not there fails} -body {
    set saved $table::sources
    set table::sources [list {*}$saved bench/path/none.tcl]
    try {
        failure {table::inputs 12}
    } finally {
        set table::sources $saved
    }
} -match glob -result {input file not found:*none.tcl}

test sums-no-kit {no kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        failure {table::inputs 12}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {input file not found:*nokit*}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
test check-pass {matching inputs and a point inside the tolerance pass} -body {
    check_with [current_table pass] 86.2069
} -result {no error}

test check-changed-source {a changed path source fails before any run} -body {
    set copy [file join $::scratch root]
    file delete -force $copy
    file mkdir [file join $copy bench]
    file copy [file join $::root bench path] [file join $copy bench path]
    set channel [open [file join $copy bench path decks.tcl] a]
    puts $channel "# one more line"
    close $channel
    set path [current_table changed_source]
    set saved $table::root
    set table::root $copy
    try {
        check_with $path 86.2069
    } finally {
        set table::root $saved
    }
} -match glob -result {path table: input bench/path/decks.tcl changed since the table was written; write it again with*}

test check-changed-sum {a header checksum edited by hand fails} -body {
    check_with [current_table changed_sum [dict create kit/libs.tech/ngspice/models/cornerMOSlv.lib [string repeat a 64]]] 86.2069
} -match glob -result {path table: input kit/libs.tech/ngspice/models/cornerMOSlv.lib changed*}

test check-depth {a table of another depth fails} -body {
    check_with [case good] 86.2069
} -result "path table is for 100 gates, chain.tcl has $::chain::depth"

test check-missing {a missing table fails} -body {
    check_with [file join $::scratch none.csv] 86.2069
} -match glob -result {path table not found:*}

# Table point 86.2069 MHz; the tolerance is 0.02 %
foreach {name f_path result} {
    just-past-high  86.2242 {f_path run again is 86.2242 MHz against 86.2069 MHz in the table (+0.0201 %, limit 0.02 %)}
    just-inside-high 86.2240 {no error}
    just-past-low   86.1896 {f_path run again is 86.1896 MHz against 86.2069 MHz in the table (-0.0201 %, limit 0.02 %)}
    just-inside-low 86.1898 {no error}
    garbled         nan     {the point run again gives f_path = 'nan'}
    zero            0       {the point run again gives f_path = '0'}
} {
    test check-point-$name "point run again at $f_path MHz" -body {
        check_with [current_table point] $f_path
    } -result $result
}

test check-compare-order {the difference keeps its sign whichever value is larger} -body {
    list [format %.5f [table::compare_point 100.0 100.01]] [format %.5f [table::compare_point 100.01 100.0]]
} -result {0.00010 -0.00010}

test row-from-period {a row takes f_path from the printed period, not the rounded f_path} -body {
    set result [dict create f_path_mhz 71.54 period_ps 13977.37 launch_rise_ps 13977.37 \
        launch_fall_ps 13859.92 setup_rise_ps 143.75 setup_fall_ps 125.00 ngspice_runs 8 simulated_ns 74.9]
    table::row tt 1.2 27 $result
} -result {tt,1.20,27,71.5442,13977.370,13977.370,13859.920,143.750,125.000,8,74.9}

test row-garbled-period {a run without a readable period fails} -body {
    failure {table::row tt 1.2 27 [dict create f_path_mhz 71.54 period_ps nan]}
} -result {run at tt 1.2 27 gives period 'nan'}

test check-header-refused {a single-corner header is refused} -body {
    set ::env(SIGNOFF_HEADER) [file join $::scratch header.spice]
    try {
        failure {table::check [list -table [case good]]}
    } finally {
        unset ::env(SIGNOFF_HEADER)
    }
} -match glob -result {SIGNOFF_HEADER holds a single corner*}

test check-committed {the committed table reads and matches its inputs} -body {
    lassign [table::read_table $table::file] header rows
    list [dict get $header depth] [table::changed_inputs $header [table::inputs [dict get $header depth]]]
} -result [list $::chain::depth {}]

cleanupTests

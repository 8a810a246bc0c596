# ------------------------------------------------------------------------------
# crossings.test  Crossing runs: rows, judgement, worst-of picks and resume
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench crossings crossings.tcl]
set cases [file join $root tests cases crossings]
file mkdir [file join $root build tests crossings]
configure -tmpdir [file join $root build tests crossings]

proc case {name} {
    return [file join $::cases $name]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set rows [crossings::read_rows [crossings::read_file [case rows.toml]]]
set cold [dict create name ss_cold_low config signoff/tro.toml process ss vdd 1.08 temp -40]
set wires [dict create name rc_ss config signoff/tro_rc.toml process ss vdd "" temp ""]

# Verdicts of a case, in row order
proc verdicts {name {settings ""}} {
    if {$settings eq ""} {
        set settings $::cold
    }
    set judged [crossings::judge $settings cellx $::rows [crossings::read_result [case $name]]]
    return [lmap row [dict keys $judged] {dict get $judged $row verdict}]
}

# A judged row with a value and margin, for the worst-of picks
proc judged {verdict value margin} {
    return [dict create verdict $verdict value $value unit ps limit "at most 380" margin $margin note ""]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
test rows-read {rows by bench, the 27 C row and the stretch row} -body {
    list [dict keys $rows] [crossings::bench_rows $rows cellx] [crossings::bench_rows $rows celly] \
        [dict get $rows leak at_room] [dict get $rows delay at_room] \
        [dict get $rows close stretch] [dict get $rows ratio figure]
} -result {{delay ratio leak close} {delay ratio leak} close 1 0 1 cellx.ratio}

test rows-no-figure {a row without a figure fails} -body {
    failure {crossings::read_rows "\[\[spec\]\]\nname = \"a\"\nmax = 1\n"}
} -result {a [[spec]] table has no figure}

test rows-bad-figure {a figure that is not BENCH.NAME fails} -body {
    failure {crossings::read_rows "\[\[spec\]\]\nname = \"a\"\nfigure = \"tpd\"\n"}
} -result {row a: figure 'tpd' is not BENCH.NAME}

test rows-project {every bench of a crossing fills at least one row of the project's files} -body {
    set all [crossings::rows]
    lmap bench [crossings::benches sf_low_cold] {
        list $bench [crossings::bench_rows $all $bench]
    }
} -result {{tristate {tristate_delay tristate_leakage}} {ring delay_ratio} {pair pair_logic} {pair_select pair_select} {strip strip_leakage} {decoder {decoder_logic decoder_leakage}} {buffer {buffer_edge buffer_load buffer_leakage}} {startup startup} {span span} {standby standby} {track {track_below track_close}}}

test rows-project-room {the project's rows at 27 C are the standby and leakage rows} -body {
    set all [crossings::rows]
    lsort [lmap name [dict keys $all] {expr {[dict get $all $name at_room] ? $name : [continue]}}]
} -result {buffer_leakage decoder_leakage standby strip_leakage}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
test bounds-read {the three forms of a limit} -body {
    list [crossings::bounds "at most 380"] [crossings::bounds "at least 1.3"] \
        [crossings::bounds "at least 1.5, at most 2.5"]
} -result {{min {} max 380} {min 1.3 max {}} {min 1.5 max 2.5}}

test bounds-garbled {a limit that cannot be read fails} -body {
    failure {crossings::bounds "at most x"}
} -result {cannot read the limit 'at most x'}

test margin-two-sided {the margin of a two-sided row is the nearer bound's} -body {
    list [crossings::margin 1.6 {min 1.5 max 2.5}] [crossings::margin 2.4 {min 1.5 max 2.5}] \
        [crossings::margin 390 {min {} max 380}]
} -match glob -result {0.1000* 0.1000* -10*}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
test judge-met {every row met; the 27 C row at -40 C is reported} -body {
    verdicts met.txt
} -result {met met reported}

test judge-wires {at the wiring crossings the 27 C row is judged} -body {
    verdicts met.txt $wires
} -result {met met met}

test judge-at-max {a value on its limit is met} -body {
    verdicts delay_at_max.txt
} -result {met met reported}

test judge-past-max {a value just past its upper limit misses} -body {
    verdicts delay_past_max.txt
} -result {missed met reported}

test judge-past-min {a value just below a lower limit misses} -body {
    verdicts ratio_past_min.txt
} -result {met missed reported}

test judge-past-upper {a value just above a two-sided row's upper limit misses} -body {
    verdicts ratio_past_max.txt
} -result {met missed reported}

test judge-no-value {a row that gave no value, as a loop that stops gives} -body {
    set judged [crossings::judge $cold cellx $rows [crossings::read_result [case no_value.txt]]]
    list [dict get $judged ratio verdict] [string range [dict get $judged ratio note] 0 31]
} -result {{no value} {1 of 1 runs gave no value: at ss}}

test judge-room-missed {a 27 C row past its limit when hot is reported with the miss} -body {
    set judged [crossings::judge $cold cellx $rows [crossings::read_result [case leak_past_hot.txt]]]
    list [dict get $judged leak verdict] [dict get $judged leak note]
} -result {reported {specified at 27 C; missed against its limit at -40 C}}

test judge-stretch {a stretch row that misses is shown and lets the run pass} -body {
    set judged [crossings::judge $cold celly $rows [crossings::read_result [case stretch_missed.txt]]]
    list [dict get $judged close verdict] [dict get $judged close value]
} -result {stretch 17.4}

foreach {name pattern} {
    failed_run   {the cellx run failed (exit 1) with every row met:*}
    exit0_missed {the cellx run passed (exit 0) with a row that is not met}
    disagree     {row delay: signoff says met, but 390 against 'at most 380' is missed}
    garbled      {cannot read signoff's line 'row delay, met: 3x0 ps (at most 380) at ss temp=-40.0 vdd=1.08'}
    missing_row  {no figure for row leak in the cellx run}
    twice        {row delay is printed twice}
    no_closing   {signoff's output has no closing line; the run did not end:*}
} {
    test judge-$name "the $name case fails" -body {
        failure {crossings::judge $cold cellx $rows [crossings::read_result [case $name.txt]]}
    } -match glob -result $pattern
}

test cell-forms {a table cell shows the value and any verdict but met} -body {
    list [crossings::cell [judged met 300 80]] [crossings::cell [judged missed 390.123 -10]] \
        [crossings::cell [judged "no value" "" ""]] [crossings::cell [judged reported "" ""]]
} -result {300 {390.1 (missed)} {no value} {no value (reported)}}

test result-no-exit {a result file without its exit line fails} -body {
    failure {crossings::read_result [case no_exit.txt]}
} -match glob -result {*no_exit.txt: not a result file (no exit and seconds lines)}

test result-missing {a missing result file fails} -body {
    failure {crossings::read_result [case none.txt]}
} -match glob -result {file not found: *none.txt}

# ------------------------------------------------------------------------------
# Worst of several crossings
# ------------------------------------------------------------------------------
test worst-order {the least margin, with the values in either order} -body {
    set a [list ss_cold_low [judged met 370 10]]
    set b [list ff_hot_low [judged met 375 5]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0]
} -result {ff_hot_low ff_hot_low}

test worst-lower-limit {on a lower limit the smaller value is worse, in either order} -body {
    set a [list sf_low_cold [dict create verdict met value 1.6 margin [crossings::margin 1.6 {min 1.5 max 2.5}]]]
    set b [list fs_low_hot [dict create verdict met value 1.9 margin [crossings::margin 1.9 {min 1.5 max 2.5}]]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0]
} -result {sf_low_cold sf_low_cold}

test worst-no-value {a run without a value is worse than any figure, in either order} -body {
    set a [list ss_cold_low [judged "no value" "" ""]]
    set b [list ff_hot_low [judged missed 400 -20]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0]
} -result {ss_cold_low ss_cold_low}

test worst-empty {no figure to pick from fails} -body {
    failure {crossings::worst {}}
} -result {no figure to pick the worst of}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
test command-cold {a crossing sets its supply and temperature} -body {
    crossings::command ss_cold_low span /d
} -result {signoff sim signoff/crossings.toml span --corner ss --at vdd=1.08 --at temp=-40 --out /d/ss_cold_low/span -j 1}

test command-wires {a wiring crossing keeps the corner's own conditions} -body {
    crossings::command rc_ff startup /d
} -result {signoff sim signoff/crossings_rc.toml startup --corner ff --out /d/rc_ff/startup -j 1}

test command-track {the track bench sets the temperature only; it sweeps the supply} -body {
    crossings::command fs_low_hot track /d
} -result {signoff sim signoff/crossings.toml track --corner fs --at temp=125 --out /d/fs_low_hot/track -j 1}

test command-standby {the TRO's standby operating point uses KLU} -body {
    crossings::command ss_cold_low standby /d
} -result {signoff sim signoff/crossings.toml standby --corner ss --at vdd=1.08 --at temp=-40 --out /d/ss_cold_low/standby -j 1}

test command-cell {a cell's bench keeps the default solver} -body {
    crossings::command rc_ss decoder /d
} -result {signoff sim signoff/tro_rc.toml decoder --corner ss --out /d/rc_ss/decoder -j 1}

test crossing-unknown {an unknown crossing fails} -body {
    failure {crossings::crossing nokit_cold}
} -result {no crossing named 'nokit_cold'}

test todo-resume {a kept result is not run again, and the longest runs come first} -body {
    set dir [file join [configure -tmpdir] resume]
    file delete -force $dir
    file mkdir [file join $dir rc_ss]
    close [open [file join $dir rc_ss span.txt] w]
    set runs [crossings::todo $dir {}]
    list [llength $runs] [expr {{rc_ss span} in $runs}] [lindex $runs 0] [lindex $runs end]
} -result {103 0 {rc_ff startup} {fs_low_hot standby}}

test todo-only {-only limits the crossings} -body {
    set dir [file join [configure -tmpdir] empty]
    file delete -force $dir
    lsort -unique [lmap run [crossings::todo $dir {fs_low_hot}] {lindex $run 0}]
} -result {fs_low_hot}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# A folder of made-up results for every run, each row met with VALUE, or
# without one run's file when LEAVE names it
proc fake_runs {dir value {leave ""}} {
    file delete -force $dir
    set all [crossings::rows]
    foreach name [crossings::names] {
        file mkdir [file join $dir $name]
        foreach bench [crossings::benches $name] {
            if {"$name $bench" eq $leave} {
                continue
            }
            set channel [open [crossings::result_file $dir $name $bench] w]
            puts $channel "# made up\nexit 0\nseconds 2.0"
            foreach row [crossings::bench_rows $all $bench] {
                puts $channel "row $row, met: $value u (at least 0, at most 2) at x"
            }
            puts $channel "Not a sign-off. Extracted netlists; runs in /x"
            close $channel
        }
    }
}

test report-tables {the report writes one table a block, the track table and the costs} -body {
    set dir [file join [configure -tmpdir] report]
    fake_runs $dir 1.5
    set out [file join [configure -tmpdir] tables.rst]
    crossings::report [list -dir $dir -out $out]
    set text [crossings::read_file $out]
    list [regexp -all -line {^Crossings: } $text] [string match "*Generated by bench/crossings/crossings.tcl*" $text] \
        [regexp -all -line {^   \* - ss, 1\.08 V, -40 C$} $text] \
        [regexp {``span`` \(u, at least 0, at most 2\)} $text]
} -result {8 1 7 1}

test report-missing-run {a run without its result fails the report} -body {
    set dir [file join [configure -tmpdir] report_missing]
    fake_runs $dir 1.5 "rc_ss span"
    failure {crossings::report [list -dir $dir -out [file join [configure -tmpdir] none.rst]]}
} -match glob -result {file not found: *rc_ss/span.txt}

test report-garbled-run {a run whose figure cannot be read fails the report} -body {
    set dir [file join [configure -tmpdir] report_garbled]
    fake_runs $dir 1.5x
    failure {crossings::report [list -dir $dir -out [file join [configure -tmpdir] none.rst]]}
} -match glob -result {ss_cold_low, tristate: cannot read signoff's line*}

cleanupTests

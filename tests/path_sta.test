# ------------------------------------------------------------------------------
# path_sta.test  OpenSTA check of the critical-path replica
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
configure -tmpdir [file join $root build tests path_sta]
file mkdir [tcltest::temporaryDirectory]
set script [file join $root bench path sta.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    set channel [open [file join $::root tests cases path_sta $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc rounded {result names} {
    return [lmap name $names {format %.2f [dict get $result $name]}]
}

# Settings of a run in its own folder under the temporary directory
proc settings {depth} {
    set dir [file join [tcltest::temporaryDirectory] run_[pid]_[incr ::run_count]]
    return [dict create depth $depth liberty typ_1p20V_25C dir $dir]
}
set run_count 0

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
test verilog-chain3 "three gates give the flip-flops, gates, loads and ties of the hand netlist" -body {
    string equal [sta::verilog 3] [case chain3.v]
} -result 1

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
test report-good "a saved OpenSTA report gives the path's parts in ps" -body {
    set report [sta::parse_report [case good.rpt]]
    list [dict get $report startpoint] [dict get $report endpoint] [dict get $report launch] \
        [dict get $report capture] [dict get $report status] \
        {*}[rounded $report {tcq arrival setup period slack}]
} -result {launch capture rise rise MET 201.17 497.07 128.39 1600.00 974.53}

test report-garbled "a number broken inside the path table is an error" -body {
    failure {sta::parse_report [case garbled.rpt]}
} -result {cannot parse sta report line '   0.10525    0.3638x4 ^ gate2/Y (sg13g2_nor2_1)'}

test report-no-slack "a report without its slack line is an error" -body {
    failure {sta::parse_report [case no_slack.rpt]}
} -result {sta report: no slack line}

test report-empty "an empty report is an error" -body {
    failure {sta::parse_report ""}
} -result {sta report is empty}

test report-closure "an arrival that does not close with the slack is an error" -body {
    failure {sta::parse_report [string map {"0.49707   data arrival time" "0.49807   data arrival time"} [case good.rpt]]}
} -result {sta report: period - setup - arrival - slack is -0.990 ps, not zero}

# ------------------------------------------------------------------------------
# Options and tools
# ------------------------------------------------------------------------------
test option-liberty "an unknown Liberty name is an error" -body {
    failure {sta::settings {-liberty nokit}}
} -result {liberty must be one of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, not 'nokit'}

test option-exit "the command exits non-zero with its message on stderr" -body {
    set status [catch {exec tclsh $script -liberty nokit} message]
    list $status [lindex $::errorCode 0] $message
} -result {1 CHILDSTATUS {sta: liberty must be one of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, not 'nokit'}}

test liberty-missing "a Liberty file missing from the kit is an error" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root tests cases path_sta nokit]
    try {
        failure {sta::liberty_file typ_1p20V_25C}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {Liberty file not found: */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}

test sta-missing "a missing sta program is an error" -body {
    set saved $sta::program
    set sta::program nokit_sta
    try {
        failure {sta::run [settings 3]}
    } finally {
        set sta::program $saved
    }
} -result {nokit_sta (OpenSTA) not found on PATH}

# ------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------
test run-depth3 "three gates at the typical Liberty give both launches and the worst" -body {
    set result [sta::run [settings 3]]
    list [dict get $result worst_launch] \
        {*}[rounded $result {launch_rise_ps launch_fall_ps arrival_ps setup_ps period_ps}]
} -result {rise 625.47 516.27 497.07 128.39 625.47}

test run-no-link "a load cell missing from the Liberty fails the run" -body {
    set saved $::chain::load
    set ::chain::load {sg13g2_nokit A Y}
    try {
        failure {sta::run [settings 3]}
    } finally {
        set ::chain::load $saved
    }
} -match glob -result {OpenSTA run failed (see */sta.log):
Warning*module sg13g2_nokit not found*}

file delete -force [tcltest::temporaryDirectory]
cleanupTests

# ------------------------------------------------------------------------------
# path.test  Critical-path bench parsing, criteria and arithmetic
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench path fpath.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    set channel [open [file join $::root tests cases path $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc setup_values {name} {
    return [spice::measures [case $name] [fpath::setup_names]]
}

proc reference {} {
    return [fpath::setup_reference [case setup_reference] 1.2]
}

# Pass flags of one setup run for rising and falling data
proc judge {name} {
    set values [setup_values $name]
    set reference [reference]
    set flags {}
    foreach polarity {rise fall} {
        lappend flags [fpath::setup_passes $values $polarity [dict get $reference $polarity] 1.2]
    }
    return $flags
}

# Error message of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc rounded {result names} {
    return [lmap name $names {format %.3f [dict get $result $name]}]
}

# Trial that passes at and above a boundary for each polarity, counting calls
proc boundary_trial {boundaries setups} {
    incr ::trials
    set passed [dict create]
    dict for {polarity setup} $setups {
        dict set passed $polarity [expr {$setup >= [dict get $boundaries $polarity]}]
    }
    return $passed
}

# Environment saved around the settings tests
proc with_environment {variables script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $variables
    try {
        return [uplevel 1 $script]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

# ------------------------------------------------------------------------------
# Setup pass criterion
# ------------------------------------------------------------------------------
test setup-reference "the long-setup reference gives clock-to-Q for both polarities" -body {
    set reference [reference]
    list [dict get $reference rise] [dict get $reference fall]
} -result {1.812420e-10 1.610600e-10}

test setup-push-out-limit "clock-to-Q at exactly 1.10 times the reference passes" -body {
    judge setup_push_out_limit
} -result {1 1}

test setup-push-out-over "clock-to-Q just over 1.10 times the reference fails" -body {
    judge setup_push_out_over
} -result {0 0}

test setup-level-inside "Q just beyond 0.9 VDD (rising) and 0.1 VDD (falling) passes" -body {
    judge setup_level_inside
} -result {1 1}

test setup-level-past "Q just short of 0.9 VDD (rising) and 0.1 VDD (falling) fails" -body {
    judge setup_level_past
} -result {0 0}

test setup-no-capture "clock-to-Q that does not trigger on the edge under test fails the run" -body {
    judge setup_no_capture
} -result {0 0}

test setup-old-value "a flip-flop that did not load its old value is an error" -body {
    failure {judge setup_old_value}
} -result {Q of the flip-flop for rising data is 1.199971e+00 V at the clock edge, so the old value was not loaded}

test setup-reference-failed "a reference run whose measure failed is an error" -body {
    failure {fpath::setup_reference [case setup_no_capture] 1.2}
} -result {measure tcq_rise did not trigger in the long-setup reference run}

test setup-wrong-supply "a run at another supply than asked for is an error" -body {
    failure {fpath::setup_reference [case setup_wrong_supply] 1.2}
} -result {supply in the long-setup reference run is 1.080000e+00 V, not the 1.2 V asked for}

# ------------------------------------------------------------------------------
# Setup bisection
# ------------------------------------------------------------------------------
test bisect-converges "six steps from 0 to 400 ps keep the passing end of each bracket" -body {
    set ::trials 0
    set result [fpath::bisect {rise {0 400} fall {0 400}} 6 {boundary_trial {rise 118 fall 204}}]
    list [dict get $result rise] [dict get $result fall] $::trials
} -result {118.75 206.25 6}

test bisect-never-passes "a boundary above the bracket does not converge" -body {
    failure {fpath::bisect {rise {0 400} fall {0 400}} 6 {boundary_trial {rise 118 fall 450}}}
} -result {setup bisection for falling data did not converge: no run passed up to 400 ps}

test bisect-never-fails "a boundary below the bracket does not converge" -body {
    failure {fpath::bisect {rise {0 400} fall {0 400}} 6 {boundary_trial {rise -5 fall 118}}}
} -result {setup bisection for rising data did not converge: no run failed down to 6.25 ps}

# ------------------------------------------------------------------------------
# Path parts and frequency
# ------------------------------------------------------------------------------
set names {tcq_rise_ps chain_rise_ps launch_rise_ps tcq_fall_ps chain_fall_ps launch_fall_ps period_ps f_path_mhz}

test path-rise-slower "the rising launch sets the period when its sum is larger" -body {
    set parts [fpath::path_parts [case path_rise_slower] 1.2 2]
    rounded [fpath::combine $parts {rise 125.0 fall 118.75} [fpath::chain_inversions 2]] $names
} -result {191.309 210.000 526.309 170.278 150.000 439.028 526.309 1900.025}

test path-fall-slower "the falling launch sets the period when its sum is larger" -body {
    set parts [fpath::path_parts [case path_fall_slower] 1.2 2]
    rounded [fpath::combine $parts {rise 125.0 fall 118.75} [fpath::chain_inversions 2]] $names
} -result {191.309 150.000 466.309 170.278 260.000 549.028 549.028 1821.402}

test path-odd-inversions "with an odd inversion count each launch adds the other polarity's setup" -body {
    set parts [fpath::path_parts [case path_odd] 1.2 7]
    list [fpath::chain_inversions 7] \
        {*}[rounded [fpath::combine $parts {rise 125.0 fall 118.75} [fpath::chain_inversions 7]] {launch_rise_ps launch_fall_ps}]
} -result {5 949.862 862.827}

test path-edges "the last gate's edge times end the chain delays" -body {
    set parts [fpath::path_parts [case path_odd] 1.2 7]
    lassign [lrange [dict get $parts edges] end-1 end] last_rise last_fall
    set clock_rise 200.0
    set clock_fall 14200.0
    list [format %.2f [expr {$last_rise - $clock_rise - [dict get $parts tcq_rise_ps]}]] \
         [format %.2f [expr {$last_fall - $clock_fall - [dict get $parts tcq_fall_ps]}]]
} -result {639.80 567.55}

test path-slews "the chain output slews are read for the setup bench" -body {
    set parts [fpath::path_parts [case path_odd] 1.2 7]
    rounded $parts {slew_rise_ps slew_fall_ps}
} -result {67.022 71.044}

test path-failed-measure "a measure that ngspice reports as failed is an error" -body {
    failure {fpath::path_parts [case path_failed_measure] 1.2 2}
} -result {measure chain_fall did not trigger in the path run}

test path-garbled "a simulator line broken by another message is an error" -body {
    failure {fpath::path_parts [case path_garbled] 1.2 2}
} -result {cannot parse ngspice line 'tcq_fall            =  1.70 Reference value :  3.43500e-09'}

test path-missing-measure "a measure missing from the log is an error" -body {
    failure {fpath::path_parts [case path_rise_slower] 1.2 3}
} -result {measure edge_rise3 missing from the ngspice log}

test path-unsettled "a chain output not at its level before the second edge is an error" -body {
    failure {fpath::path_parts [case path_unsettled] 1.2 2}
} -result {path run: out_launched is 6.123400e-01 V, not high; the chain did not settle or has the wrong sense}

test path-log-error "an ngspice error line voids the run, a failed measure does not" -body {
    list [spice::log_errors [case ngspice_timestep]] [spice::log_errors [case path_failed_measure]]
} -result {{{doAnalyses: TRAN:  Timestep too small; time = 2.8e-08, timestep = 2.5e-24: trouble with node "vground#branch"}} {}}

test log-singular-recovered "a singular matrix solved by gmin stepping stands" -body {
    spice::log_errors [case ngspice_singular_recovered]
} -result {}

test log-singular "a singular matrix without a completed stepping is an error" -body {
    spice::log_errors [case ngspice_singular]
} -result {{Warning: singular matrix:  check node n.xcapture.xp0.nsg13_lv_pmos#NOI}}

test log-singular-later "a singular matrix after a completed stepping is an error" -body {
    set text "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node n5"
    spice::log_errors $text
} -result {{Warning: singular matrix:  check node n5}}

test path-duplicate "a measure printed twice is an error" -body {
    set text "[case path_rise_slower]\ntcq_rise = 2.000000e-10\n"
    failure {spice::measures $text {tcq_rise}}
} -result {measure tcq_rise printed twice by ngspice: 'tcq_rise = 2.000000e-10'}

# ------------------------------------------------------------------------------
# Netlist and decks
# ------------------------------------------------------------------------------
test netlist-missing "a missing standard-cell netlist fails before any run" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root tests cases path nokit]
    try {
        failure {fpath::run_condition [dict create corner tt process tt vdd 1.2 temp 27 \
            dir [file join $root build path nokit] header "" depth ""]}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {standard-cell netlist not found: */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}

test netlist-ports "ports are read in order, across continuation lines and before parameters" -body {
    fpath::read_ports [file join $root tests cases path nokit_cells.spice] {nokit_inv nokit_buf}
} -result {nokit_inv {Y A VDD VSS} nokit_buf {X A VDD VSS}}

test netlist-missing-cell "a cell missing from the netlist is an error" -body {
    failure {fpath::read_ports [file join $root tests cases path nokit_cells.spice] {nokit_inv nokit_nand}}
} -match glob -result {cell nokit_nand not found in */nokit_cells.spice}

test deck-chain "the path deck holds every gate with its load and tied inputs" -body {
    set ports [fpath::read_ports [fpath::stdcell_netlist] [fpath::chain_cells]]
    set settings [dict create corner tt process tt vdd 1.2 temp 27 dir "" header "" depth 6]
    set deck [fpath::path_deck $settings $ports]
    list [regexp -all -line {^xgate\d+ } $deck] [regexp -all -line {^xload\d+ .* sg13g2_inv_1$} $deck] \
        [regexp -inline -line {^xgate1 .*$} $deck] [regexp -inline -line {^xgate4 .*$} $deck] \
        [regexp -inline -line {^xgate5 .*$} $deck] [regexp -inline -line {^xgate6 .*$} $deck] \
        [regexp -inline -line {^xcapture .*$} $deck]
} -result {6 6 {{xgate1 n1 n0 vdd vdd vss sg13g2_nand2_1}} {{xgate4 n4 n3 vdd vss vdd vss sg13g2_a21oi_1}} {{xgate5 n5 n4 vss vss vdd vss sg13g2_mux2_1}} {{xgate6 n6 n5 vdd vdd vss sg13g2_nand2_1}} {{xcapture capture_q xcapture_q_n clk n6 vdd vdd vss sg13g2_dfrbp_1}}}

test deck-models "models come from the kit unless signoff gives a header" -body {
    set settings [dict create process ss vdd 1.08 temp 125 header ""]
    set own [spice::model_lines $settings]
    dict set settings header [file join $root tests cases path setup_reference.txt]
    set given [spice::model_lines $settings]
    list [string match {.lib */ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss} [lindex $own 0]] \
        [lrange $own 1 end] [string match {.include "*/setup_reference.txt"} [lindex $given 0]] [llength $given]
} -result {1 {{.temp 125} {.param vdd=1.08}} 1 1}

test deck-setup "the setup deck centres each data ramp the setup time before the tested edge" -body {
    set ports [fpath::read_ports [fpath::stdcell_netlist] [fpath::chain_cells]]
    set settings [dict create process tt vdd 1.2 temp 27 header ""]
    set deck [fpath::setup_deck $settings $ports {rise 200 fall 118.75} {rise 30 fall 75}]
    list [regexp -inline -line {^vdata_rise .*$} $deck] [regexp -inline -line {^vdata_fall .*$} $deck]
} -result {{{vdata_rise d_rise 0 pwl(0 0 1.47500n 0 1.52500n {vdd})}} {{vdata_fall d_fall 0 pwl(0 {vdd} 1.51875n {vdd} 1.64375n 0)}}}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
test settings-environment "signoff's variables set the condition and folder" -body {
    with_environment {SIGNOFF_CORNER sf SIGNOFF_PROCESS sf SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_DIR build/signoff/tro/run} {
        set settings [fpath::settings {}]
        dict with settings {list $corner $process $vdd $temp $dir}
    }
} -result {sf sf 1.2 27 build/signoff/tro/run}

test settings-options "options override the environment and name a default folder" -body {
    with_environment {SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27} {
        set settings [fpath::settings {-process ff -vdd 1.32 -temp -40}]
        list [dict get $settings process] [dict get $settings vdd] [file tail [dict get $settings dir]]
    }
} -result {ff 1.32 ff_1p32_m40c}

test settings-bad-process "an unknown process is an error" -body {
    with_environment {} {
        failure {fpath::settings {-process nokit -vdd 1.2 -temp 27}}
    }
} -result {process must be one of tt ss ff sf fs, not 'nokit' (SIGNOFF_PROCESS or -process)}

test settings-missing-supply "a missing supply is an error" -body {
    with_environment {} {
        failure {fpath::settings {-process tt -temp 27}}
    }
} -result {vdd must be a number, not '' (SIGNOFF_VDD or -vdd)}

test figures-garbled "a condition's output line that is not a number is an error" -body {
    failure {spice::figures "f_path_mhz      = 163.37\nperiod_ps       = 6121.0x1\n"}
} -result {cannot parse figure line 'period_ps       = 6121.0x1'}

cleanupTests

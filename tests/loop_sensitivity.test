# ------------------------------------------------------------------------------
# loop_sensitivity.test  Loop S per Sensitivity code: codes, decks, reading
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench loop loop_sensitivity.tcl]
set cases [file join $root tests cases loop_sensitivity]

proc failure {script} {
    catch {uplevel 1 $script} message
    return $message
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc read_case {name} {
    loop_s::result [file join $::cases $name.out]
}

# Frequencies of both supplies for codes 0 to 7, f(1.32 V) / f(1.08 V) given
# per code, 100 MHz at 1.08 V
proc frequencies {ratios} {
    set result [dict create]
    foreach code {0 1 2 3 4 5 6 7} ratio $ratios {
        dict set result [list 1.08 $code] 100.0
        dict set result [list 1.32 $code] [expr {100.0 * $ratio}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
test levels-l4-s0 "Length 4 holds pairs 1 to 8, turns at pair 8, no pair sensitive" -body {
    loop_s::levels 4 0
} -result {{1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 1 0} {0 0 0} {0 0 0} {0 0 0}}

test levels-l7-s3 "Sensitivity 3 makes pairs 1 to 3 sensitive at Length 7" -body {
    loop_s::levels 7 3
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 1 0}}

test levels-code-past "Sensitivity 8 fails" -body {
    failure {loop_s::levels 7 8}
} -result "loop_s: Sensitivity '8' is not a code from 0 to 7"

test levels-length-garbled "a Length that is not a number fails" -body {
    failure {loop_s::levels x 0}
} -result "loop_s: Length 'x' is not a code from 0 to 7"

# ------------------------------------------------------------------------------
# Path and S
# ------------------------------------------------------------------------------
test path-s-hand "the path S at tt is ln(229.49 / 149.99) / 0.24 V = 1.7721 /V" -body {
    near [loop_s::path_s tt] 1.77210 1e-4
} -result 1

test path-s-missing "a corner without path frequencies fails" -body {
    failure {loop_s::path_s sx}
} -result "loop_s: no path frequencies for corner 'sx'"

test code-s-hand "S of a code whose frequency rises 1.5 times is ln(1.5) / 0.24 V = 1.6894 /V" -body {
    set code_s [loop_s::code_s [frequencies {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5}]]
    near [dict get $code_s 3] 1.68945 1e-4
} -result 1

test code-s-order "S of a code is not that of its swapped supplies" -body {
    set all [frequencies {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5}]
    dict set all {1.08 2} 150.0
    dict set all {1.32 2} 100.0
    set code_s [loop_s::code_s $all]
    expr {[dict get $code_s 2] < 0}
} -result 1

test code-s-missing "a code without its 1.32 V run fails" -body {
    set all [frequencies {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5}]
    dict unset all {1.32 5}
    failure {loop_s::code_s $all}
} -result "loop_s: no frequency at 1.32 V and Sensitivity 5"

test residual-hand "an S difference of 0.05 /V leaves 1.2 % over 0.24 V, either sign" -body {
    list [format %.4f [loop_s::residual_pct 0.05]] [format %.4f [loop_s::residual_pct -0.05]]
} -result {1.2000 1.2000}

# ------------------------------------------------------------------------------
# Nearest code and bracket
# ------------------------------------------------------------------------------
test nearest "the nearest code is found, in either order" -body {
    lmap found [list [loop_s::nearest {0 1.60 1 1.70 2 1.80} 1.72] [loop_s::nearest {2 1.80 1 1.70 0 1.60} 1.72]] {
        lassign $found code value difference
        list $code $value [format %.4f $difference]
    }
} -result {{1 1.70 -0.0200} {1 1.70 -0.0200}}

test nearest-tie "a tie goes to the lower code, in either order" -body {
    list [lindex [loop_s::nearest {3 1.5 4 2.0} 1.75] 0] [lindex [loop_s::nearest {4 2.0 3 1.5} 1.75] 0]
} -result {3 3}

test nearest-empty "no codes fails" -body {
    failure {loop_s::nearest {} 1.7}
} -result "loop_s: no codes to choose from"

test brackets-inside "a target between the least and the largest S is bracketed, in either order" -body {
    list [loop_s::brackets {0 1.80 7 1.60} 1.7] [loop_s::brackets {7 1.60 0 1.80} 1.7]
} -result {1 1}

test brackets-past "a target just above the largest or below the least S is not bracketed" -body {
    list [loop_s::brackets {0 1.80 7 1.60} 1.801] [loop_s::brackets {7 1.60 0 1.80} 1.599]
} -result {0 0}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
test deck "the deck renames the variant, caps the step and stops after four periods" -body {
    set deck [loop_s::deck long_l035 tt 1.08 7 7 10.0]
    list [regexp {\n\.subckt tristate_sensitive A EN ENB Y VDD VSS\n} $deck] \
         [regexp {w=0\.50u l=0\.35u} $deck] \
         [regexp {\ntran 0\.02n 45\.0n 0 0\.02n\n} $deck] \
         [regexp {\nvsens7 sens7 0 \{vdd\}\n} $deck] \
         [regexp {\nvsens8 sens8 0 0\n} $deck] \
         [regexp {include \S+tristate_sensitive\.spice} $deck]
} -result {1 1 1 1 1 0}

test period-no-ring "a variant whose rings were not run fails" -body {
    set saved $loop_s::root
    set loop_s::root [file join $::cases empty_root]
    set message [failure {loop_s::period_ns long_l035 tt 1.08 7 7}]
    set loop_s::root $saved
    set message
} -match glob -result "loop_s: no ring log *ring_long_l035_nominal_tt_1p08.log; run the sensitivity study for long_l035 first"

test deck-corner-missing "a corner that is not in the study fails" -body {
    failure {loop_s::deck long_l035 sx 1.08 7 7 10.0}
} -match glob -result "*sx*"

test length-past "an input length past the models' 10 um fails" -body {
    failure {sensitivity::check_size long_l1050 l 10.5}
} -result "sensitivity: long_l1050: length 10.5 um is outside the model range 0.13 to 10.0 um"

test length-short "an input length just under 0.13 um fails" -body {
    failure {sensitivity::check_size long_l012 l 0.129}
} -result "sensitivity: long_l012: length 0.129 um is outside the model range 0.13 to 10.0 um"

test length-edges "lengths of 0.13 and 10 um pass" -body {
    list [sensitivity::check_size a l 0.13] [sensitivity::check_size b l 10.0]
} -result {{} {}}

test width-narrow "a width under 0.15 um fails" -body {
    failure {sensitivity::check_size narrow wn 0.149}
} -result "sensitivity: narrow: wn 0.149 um is below the 0.15 um minimum width"

test size-garbled "a size that is not a number fails" -body {
    failure {sensitivity::check_size long l 0.3O}
} -result "sensitivity: long: l '0.3O' is not a number"

# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------
test result "a finished run gives its frequency and time" -body {
    set figures [read_case good]
    list [dict get $figures f_mhz] [dict get $figures tran_ns] [dict get $figures cpu_s]
} -result {96.36515 26.5 60.649}

test result-hand "the frequency is two periods over the crossing interval" -body {
    near [dict get [read_case good] f_mhz] [expr {1e-6 * 2 / (2.993341e-08 - 9.179019e-09)}] 1e-6
} -result 1

test result-failed-measure "a failed measure fails and names the measure" -body {
    failure {read_case failed_measure}
} -match glob -result "loop_s: *failed_measure.out: measure cross_last failed; *"

test result-garbled "a garbled frequency fails" -body {
    failure {read_case garbled}
} -match glob -result "sensitivity: *garbled.out: garbled line 'f_mhz = 9.63O515e+01'"

test result-missing "a run that printed no frequency fails" -body {
    failure {read_case no_frequency}
} -match glob -result "sensitivity: *no_frequency.out: no f_mhz"

test result-negative "a frequency below 0 fails" -body {
    failure {read_case negative}
} -match glob -result "loop_s: *negative.out: frequency -96.36515 MHz is not above 0"

test result-error "a simulator error fails" -body {
    failure {read_case model_error}
} -match glob -result "loop_s: *model_error.out: ngspice reports 'Error: could not find a valid modelname'"

test result-no-file "a run with no log fails" -body {
    failure {read_case no_such_run}
} -match glob -result "sensitivity: cannot read *no_such_run.out"

cleanupTests

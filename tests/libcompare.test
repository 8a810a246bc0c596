# ------------------------------------------------------------------------------
# libcompare.test  Chain timing from Liberty and its comparison
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench path libcompare.tcl]
set small [liberty::read [file join $root tests cases liberty small.lib]]

proc near {values expected} {
    foreach value $values want $expected {
        if {abs($value - $want) > 1e-9} {
            return "$values, not $expected"
        }
    }
    return ok
}

proc scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

proc failure {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Two inverters, loaded by a small_xor A input each; the last also by the
# capturing flip-flop's D, played here by small_xor B
set ::chain::load {small_xor A X}
set ::chain::flop {small_xor CLK B X RESET_B high}
set inverters {{small_inv A Y negative {}} {small_inv A Y negative {}}}
set library {rise {0.10 0.20 0.30} fall {0.30 0.05 0.20}}

# ------------------------------------------------------------------------------
# Liberty timing
# ------------------------------------------------------------------------------
test timing-hand "gate delays match a hand look-up, with the output edge following the sense" -body {
    near [libcompare::chain_timing $small $inverters rise 0.1] {0.025 0.055}
} -result ok

# small_load A: rise range 0.002 to 0.004 pF, fall range 0.001 to 0.006 pF
test loads-by-edge "each output takes the range end of its own edge, in both orders" -body {
    set gates {{small_inv A Y negative {}} {small_load A X positive {}}}
    list [near [libcompare::loads $small $gates {rise fall} range] {0.007 0.006}] \
         [near [libcompare::loads $small $gates {fall rise} range] {0.009 0.006}] \
         [near [libcompare::loads $small $gates {fall rise} nominal] {0.006 0.006}]
} -result {ok ok ok}

test loads-count "edges that do not match the gates fail" -body {
    failure {libcompare::loads $small $inverters {rise} range}
} -result "libcompare: 1 edges for 2 gates"

test loads-mode "an unknown load mode fails" -body {
    failure {libcompare::loads $small $inverters {rise fall} typical}
} -result "libcompare: load mode 'typical' is not range or nominal"

test timing-range-hand "range loads match a hand look-up for each launched edge" -body {
    set saved $::chain::load
    set ::chain::load {small_load A X}
    set result [list [near [libcompare::chain_timing $small $inverters rise 0.1] {0.04 0.075}] \
                     [near [libcompare::chain_timing $small $inverters fall 0.1] {0.08 0.025}] \
                     [near [libcompare::chain_timing $small $inverters rise 0.1 nominal] {0.025 0.055}]]
    set ::chain::load $saved
    set result
} -result {ok ok ok}

test timing-sense "a gate whose stated sense disagrees with the library fails" -body {
    failure {libcompare::chain_timing $small {{small_inv A Y positive {}}} rise 0.1}
} -result "libcompare: small_inv A to Y is negative_unate in the library, not positive"

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
test judge-equal "simulation equal to Liberty passes" -body {
    dict get [libcompare::judge $library $library] pass
} -result 1

test judge-rise-inside "a rising-launch chain 14.9 % slow passes" -body {
    set simulated [dict replace $library rise [scaled [dict get $library rise] 1.149]]
    dict get [libcompare::judge $simulated $library] pass
} -result 1

test judge-rise-past "a rising-launch chain 15.1 % slow fails" -body {
    set simulated [dict replace $library rise [scaled [dict get $library rise] 1.151]]
    dict get [libcompare::judge $simulated $library] pass
} -result 0

test judge-fall-past "a falling-launch chain 15.1 % fast fails" -body {
    set simulated [dict replace $library fall [scaled [dict get $library fall] 0.849]]
    dict get [libcompare::judge $simulated $library] pass
} -result 0

test judge-double "a chain twice as slow fails" -body {
    set simulated [dict create rise [scaled [dict get $library rise] 2] fall [scaled [dict get $library fall] 2]]
    dict get [libcompare::judge $simulated $library] pass
} -result 0

test judge-swapped "edges swapped gate by gate fail even with equal chain sums" -body {
    set simulated [dict create rise [dict get $library fall] fall [dict get $library rise]]
    set result [libcompare::judge $simulated $library]
    list [near [list [dict get $result rise] [dict get $result fall]] {0.9166666666666666 1.0909090909090908}] \
         [dict get $result pass]
} -result {ok 0}

test judge-garbled "a gate delay that is not a number fails" -body {
    failure {libcompare::judge {rise {0.1 x 0.3} fall {0.30 0.05 0.20}} $library}
} -match glob -result "libcompare: gate delays must be positive numbers, not 'x'*"

test judge-count "a missing gate delay fails" -body {
    failure {libcompare::judge {rise {0.1 0.2} fall {0.30 0.05 0.20}} $library}
} -result "libcompare: 2 simulated and 3 Liberty gates for the rise edge"

# ------------------------------------------------------------------------------
# Gate delays from node crossings
# ------------------------------------------------------------------------------
test gate-delays "node crossings become gate delays for each launch" -body {
    set parts {edges {1100 5100 1250 5300} chain_rise_ps 350 chain_fall_ps 500}
    set delays [libcompare::gate_delays $parts 2]
    list [near [dict get $delays rise] {0.2 0.15}] [near [dict get $delays fall] {0.3 0.2}]
} -result {ok ok}

test gate-delays-count "a missing node crossing fails" -body {
    failure {libcompare::gate_delays {edges {1100 5100 1250} chain_rise_ps 350 chain_fall_ps 500} 2}
} -result "libcompare: 3 node crossings for 2 gates"

cleanupTests

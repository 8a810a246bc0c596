# ------------------------------------------------------------------------------
# sensitivity.test  Ring figures, S, r, span and corner bounds
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench sensitivity figures.tcl]
set cases [file join $root tests cases sensitivity]

proc ring {name} {
    sensitivity::ring [file join $::cases $name.out]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc ring_error {name} {
    catch {ring $name} message
    return $message
}

# Corner rows against the 200 MHz nominal ring, in the order given
proc rows {args} {
    set rows [dict create]
    set nominal [ring nominal_200mhz]
    foreach {corner sensitive} $args {
        dict set rows $corner [sensitivity::corner_row $nominal [ring sensitive_$sensitive]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Ring output
# ------------------------------------------------------------------------------
test ring-figures "printed figures are read" -body {
    set figures [ring tt_nominal]
    list [dict get $figures stages] [dict get $figures freq_mhz] [dict get $figures rise_ps] \
         [dict get $figures fall_ps] [dict get $figures idd_ua] [dict get $figures cpu_s]
} -result {9.0 269.0768 203.084 209.85 61.41275 25.4145}

test ring-gmin-stepping "convergence notes before a good run are not faults" -body {
    dict get [ring gmin_stepping] freq_mhz
} -result 269.0768

test ring-delay "the cell delay is 1 / (2 x stages x f)" -body {
    near [dict get [ring nominal_200mhz] delay_ps] [expr {1e6 / 3600.0}]
} -result 1

test ring-delay-edges "the mean delay lies between the two edges of a real run" -body {
    set figures [ring tt_nominal]
    set delay [dict get $figures delay_ps]
    expr {$delay > [dict get $figures rise_ps] && $delay < [dict get $figures fall_ps]}
} -result 1

# ------------------------------------------------------------------------------
# S and r
# ------------------------------------------------------------------------------
test supply-sensitivity "S is ln(f high / f low) over 0.24 V" -body {
    set low [dict get [ring nominal_1p08] freq_mhz]
    set high [dict get [ring nominal_1p32] freq_mhz]
    near [sensitivity::supply_sensitivity $low $high] [expr {log(240.0 / 180.0) / 0.24}]
} -result 1

test supply-sensitivity-order "S of swapped supplies is negative, not the same" -body {
    expr {[sensitivity::supply_sensitivity 240.0 180.0] < 0}
} -result 1

test supply-sensitivity-zero "a frequency of 0 fails" -body {
    catch {sensitivity::supply_sensitivity 0 180.0} message
    set message
} -result "sensitivity: frequencies 0 and 180.0 MHz must be above 0"

test ratio "r is the sensitive over the nominal delay" -body {
    set nominal [dict get [ring nominal_200mhz] delay_ps]
    set sensitive [dict get [ring sensitive_r_1p600] delay_ps]
    near [sensitivity::ratio $sensitive $nominal] 1.6
} -result 1

# ------------------------------------------------------------------------------
# Loop and span
# ------------------------------------------------------------------------------
test loop-delay "Length 0 at Sensitivity 0 is 8 cells and the NAND" -body {
    sensitivity::loop_delay 0 0 100.0 200.0
} -result 950.0

test loop-delay-thermometer "Sensitivity 7 at Length 7 holds 14 sensitive and 8 nominal cells" -body {
    sensitivity::loop_delay 7 7 100.0 200.0
} -result 3750.0

test loop-delay-short "at Length 0 every pair is sensitive from Sensitivity 4 on" -body {
    list [sensitivity::loop_delay 0 4 100.0 200.0] [sensitivity::loop_delay 0 7 100.0 200.0]
} -result {1750.0 1750.0}

test loop-frequency "f is 1 / (2 x (2k + 1.5) x t)" -body {
    near [sensitivity::loop_mhz 0 0 100.0 100.0] [expr {1e6 / 1900.0}]
} -result 1

test loop-current "the loop draws the ring's charge per cell and period" -body {
    set ring_ua 60.0
    set ring_mhz 250.0
    set loop [sensitivity::loop_current $ring_ua $ring_mhz 9 200.0 300.0]
    set expected [expr {$ring_ua / ($ring_mhz * 9) * 9.5 * 1e6 / (2 * 9.5 * 200.0)}]
    near $loop $expected
} -result 1

test span-zero "the span at Sensitivity 0 is 23.5 / 9.5" -body {
    near [sensitivity::span 0 100.0 170.0] [expr {23.5 / 9.5}]
} -result 1

test span-top "the span at Sensitivity 7 is (9.5 + 14r) / (1.5 + 8r)" -body {
    near [sensitivity::span 7 100.0 170.0] [expr {(9.5 + 14 * 1.7) / (1.5 + 8 * 1.7)}]
} -result 1

test span-fallback "a base of three pairs gives (7.5 + 14r) / (1.5 + 6r)" -body {
    list [near [sensitivity::span 0 100.0 170.0 3] [expr {21.5 / 7.5}]] \
         [near [sensitivity::span 7 100.0 170.0 3] [expr {(7.5 + 14 * 1.7) / (1.5 + 6 * 1.7)}]]
} -result {1 1}

test loop-sensitivity-uniform "a loop of one cell kind has the S of its ring" -body {
    set low [dict get [ring nominal_1p08] delay_ps]
    set high [dict get [ring nominal_1p32] delay_ps]
    near [sensitivity::loop_sensitivity 7 0 [list $low 1.0] [list $high 1.0]] \
         [expr {log(240.0 / 180.0) / 0.24}]
} -result 1

test loop-sensitivity-mixed "at Sensitivity 7 the loop S lies between the two rings" -body {
    set low [list 300.0 500.0]
    set high [list 240.0 350.0]
    set loop [sensitivity::loop_sensitivity 7 7 $low $high]
    set nominal [sensitivity::supply_sensitivity [expr {1e6 / 300.0}] [expr {1e6 / 240.0}]]
    set sensitive [sensitivity::supply_sensitivity [expr {1e6 / 500.0}] [expr {1e6 / 350.0}]]
    expr {$loop > $nominal && $loop < $sensitive}
} -result 1

# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------
test bounds-inside "r of 1.6 at two corners holds" -body {
    sensitivity::faults [rows tt r_1p600 ss r_1p600]
} -result {}

test bounds-edges "r of 1.5 and 2.5 hold, the span aside" -body {
    set faults [sensitivity::faults [rows tt r_1p500 ss r_2p500]]
    lsearch -all -inline -glob $faults "r *"
} -result {}

test ratio-below "r just below 1.5 fails" -body {
    sensitivity::faults [rows tt r_1p499]
} -result {{r 1.499 at tt is below 1.5}}

test ratio-above "r just above 2.5 fails" -body {
    lsearch -all -inline -glob [sensitivity::faults [rows ss r_2p501]] "r *"
} -result {{r 2.501 at ss is above 2.5}}

test span-edge "r of 1.722 keeps the span at 2.2" -body {
    sensitivity::faults [rows ss r_1p722]
} -result {}

test span-below "r of 1.725 puts the span just below 2.2" -body {
    sensitivity::faults [rows ss r_1p725]
} -result {{span 2.199 at ss is below 2.2}}

test worst-last "the worst corner is found when it comes last" -body {
    sensitivity::faults [rows tt r_1p600 sf r_1p722 ss r_2p501]
} -result {{r 2.501 at ss is above 2.5} {span 2.070 at ss is below 2.2}}

test worst-first "the worst corner is found when it comes first" -body {
    sensitivity::faults [rows ss r_2p501 sf r_1p722 tt r_1p600]
} -result {{r 2.501 at ss is above 2.5} {span 2.070 at ss is below 2.2}}

test least-both-orders "the least r is found in either order" -body {
    list [sensitivity::extreme [rows ff r_1p499 tt r_1p600] ratio min] \
         [sensitivity::extreme [rows tt r_1p600 ff r_1p499] ratio min]
} -match glob -result {{ff 1.49899*} {ff 1.49899*}}

test both-bounds "a low and a high corner both fail" -body {
    llength [lsearch -all -glob [sensitivity::faults [rows ff r_1p499 ss r_2p501]] "r *"]
} -result 2

test extreme-missing "a corner without the figure fails" -body {
    catch {sensitivity::extreme [dict create tt {ratio 1.6} ss {}] ratio max} message
    set message
} -result "sensitivity: corner ss has no ratio"

test extreme-empty "no corners fails" -body {
    catch {sensitivity::faults [dict create]} message
    set message
} -result "sensitivity: no corners"

# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
# Rows of one variant with the given r and S at tt and ss
proc variant {r_tt s_tt r_ss s_ss} {
    set rows [rows tt $r_tt ss $r_ss]
    dict set rows tt s_sensitive $s_tt
    dict set rows ss s_sensitive $s_ss
    return $rows
}

test choose-larger "the variant with the larger least S is chosen, in either order" -body {
    set low [variant r_1p600 1.9 r_1p600 1.4]
    set high [variant r_1p600 1.6 r_1p600 1.7]
    list [sensitivity::choose [dict create low $low high $high]] \
         [sensitivity::choose [dict create high $high low $low]]
} -result {{high 1.6} {high 1.6}}

test choose-bounds "a variant out of bounds is passed over whatever its S" -body {
    set wide [variant r_1p600 1.5 r_2p501 1.5]
    set held [variant r_1p600 1.2 r_1p600 1.3]
    sensitivity::choose [dict create wide $wide held $held]
} -result {held 1.2}

test choose-fallback "the fallback span key admits a variant the base loop fails" -body {
    set rows [variant r_1p600 1.5 r_1p725 1.6]
    dict for {corner row} $rows {
        dict set rows $corner span_fallback \
            [sensitivity::span 7 [dict get $row t_nominal] [dict get $row t_sensitive] 3]
    }
    list [catch {sensitivity::choose [dict create only $rows]} message] $message \
         [sensitivity::choose [dict create only $rows] span_fallback]
} -result {1 {sensitivity: no variant holds every bound} {only 1.5}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test missing-file "a missing log fails" -body {
    ring_error no_such_run
} -match glob -result "sensitivity: cannot read *no_such_run.out"

test missing-frequency "a log without its frequency fails" -body {
    ring_error missing_frequency
} -match glob -result "sensitivity: *missing_frequency.out: no freq_mhz"

test garbled-frequency "a garbled frequency fails" -body {
    ring_error garbled_frequency
} -match glob -result "sensitivity: *garbled_frequency.out: garbled line 'freq_mhz = 2.69O768e+02'"

test failed-measure "a failed measure fails" -body {
    ring_error failed_measure
} -match glob -result "sensitivity: *failed_measure.out: simulator reports 'meas tran cross_last when v(n0)=5.400000e-01 rise=7 failed!'"

test printed-twice "a figure printed twice fails" -body {
    ring_error twice
} -match glob -result "sensitivity: *twice.out: freq_mhz is printed twice"

test even-ring "an even ring fails" -body {
    ring_error even_ring
} -match glob -result "sensitivity: *even_ring.out: 8.0 stages is not an odd ring"

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------
proc stack_leakage {} {
    set names {}
    foreach enabled {nominal sensitive} {
        foreach d0 {low high} {
            foreach d1 {same other} {
                lappend names [sensitivity::leakage_figure stack [list $enabled $d0 $d1]]
            }
        }
    }
    sensitivity::leakage [file join $::cases leakage_ff_27c.out] $names
}

test leakage "leakage figures are read by name" -body {
    dict get [stack_leakage] leak_stack_n_high_other_pa
} -result 2051.552

test idle-current "the idle current is the mean of Y high and Y low, larger enabled side" -body {
    set figures [stack_leakage]
    list [near [sensitivity::idle_current $figures stack same] [expr {(615.8794 + 1303.491) / 2}]] \
         [near [sensitivity::idle_current $figures stack other] [expr {(801.5024 + 2051.552) / 2}]]
} -result {1 1}

test idle-current-order "the larger enabled side wins in either order" -body {
    set low {leak_x_n_low_same_pa 100 leak_x_n_high_same_pa 100 leak_x_s_low_same_pa 300 leak_x_s_high_same_pa 100}
    set high {leak_x_n_low_same_pa 300 leak_x_n_high_same_pa 100 leak_x_s_low_same_pa 100 leak_x_s_high_same_pa 100}
    list [sensitivity::idle_current $low x same] [sensitivity::idle_current $high x same]
} -result {200.0 200.0}

test idle-current-missing "a missing state fails" -body {
    catch {sensitivity::idle_current {leak_x_n_low_same_pa 100} x same} message
    set message
} -result "sensitivity: no leak_x_n_high_same_pa"

test leakage-missing "a state not in the log fails" -body {
    set path [file join $cases leakage_ff_27c.out]
    catch {sensitivity::leakage $path {leak_narrow_w020_s_low_same_pa}} message
    set message
} -match glob -result "sensitivity: *: no leak_narrow_w020_s_low_same_pa"

cleanupTests

# ------------------------------------------------------------------------------
# calibration.test  Delay model, search, guardband and rank figures
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root calibration calibrate.tcl]
set cases [file join $root tests cases calibration]

proc case {name} {
    set channel [open [file join $::cases $name.txt] r]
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

proc rounded {values} {
    return [lmap value $values {format %.4f $value}]
}

# Periods of the fit codes, in ns, and their coefficients by hand:
# b = (12 - 10) / 2 = 1, a = 10 - 8 b = 2, c = (19 - 12) / 7 = 1,
# e = 12.5 - a - 11 b = -0.5
set periods {{4 0} 10.0 {6 0} 12.0 {6 7} 19.0 {7 0} 12.5}

# ------------------------------------------------------------------------------
# Delay model
# ------------------------------------------------------------------------------
test fit-hand {coefficients of the model from four made-up periods} -body {
    set found [model::fit $periods]
    rounded [list [dict get $found a] [dict get $found b] [dict get $found c] [dict get $found e]]
} -result {2.0000 1.0000 1.0000 -0.5000}

# (5, 4): 2 + 9 + 4 = 15; (7, 7): 2 + 11 + 7 - 0.5 = 19.5; (0, 7): k = 4,
# s = min(7, 4) = 4, so 2 + 4 + 4 = 10; each fit code gives its own period
test predict-hand {predictions at the check codes, a capped Sensitivity and the fit codes} -body {
    set found [model::fit $periods]
    rounded [lmap code {{5 4} {7 7} {0 7} {4 0} {6 0} {6 7} {7 0}} {model::predict $found $code}]
} -result {15.0000 19.5000 10.0000 10.0000 12.0000 19.0000 12.5000}

foreach {name given pattern} {
    missing {{4 0} 10.0 {6 0} 12.0 {7 0} 12.5}              {no period for fit code (6 7)}
    garbled {{4 0} 10.0 {6 0} 12.O {6 7} 19.0 {7 0} 12.5}   {the period of code (6 0) must be a positive period, not '12.O'}
    zero    {{4 0} 0 {6 0} 12.0 {6 7} 19.0 {7 0} 12.5}      {the period of code (4 0) must be a positive period, not '0'}
} {
    test fit-$name "a fit fails: $name" -body {
        failure {model::fit $given}
    } -result $pattern
}

test predict-bad-code {a code outside 0 to 7 fails} -body {
    failure {model::predict {a 1 b 1 c 1 e 0} {8 0}}
} -result {a code holds two integers from 0 to 7, not '8 0'}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# f_tro = 1000 / 10.5 = 95.2381 MHz against 100 MHz: 4.7619 %
test margin-hand {margin from a period and f_path by hand} -body {
    format %.4f [model::margin 100.0 10.5]
} -result 4.7619

test margin-bad {a margin with no period fails} -body {
    failure {model::margin 100.0 -1}
} -result {the TRO period must be a positive period, not '-1'}

test margin-not-finite {a margin from nan or inf fails} -body {
    list [failure {model::margin nan 10.5}] [failure {model::margin 100.0 Inf}]
} -result {{f_path must be a positive frequency, not 'nan'} {the TRO period must be a positive period, not 'Inf'}}

test extremes-order {least and greatest, unequal values in both orders} -body {
    list [model::extremes {a 3.0 b -1.0 c 7.5}] [model::extremes {c 7.5 b -1.0 a 3.0}]
} -result {{-1.0 b 7.5 c} {-1.0 b 7.5 c}}

test extremes-garbled {a margin that is not a number fails} -body {
    failure {model::extremes {a 3.0 b x}}
} -result {margin at b is not a number: 'x'}

test extremes-empty {no margins fails} -body {
    failure {model::extremes {}}
} -result {no margins to compare}

test status-delta {a margin just below delta misses, one at it holds} -body {
    list [calib::status {a 0.5 b 0.1899} 2 0.19] [calib::status {a 0.5 b 0.19} 2 0.19] \
        [calib::status {a 0.5} 2 0.19]
} -result {misses holds open}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
test order-margins {codes from the least predicted margin up, lower code first on a tie} -body {
    list [model::order {{5 3} 2.0 {4 7} -1.0 {6 0} 2.0 {5 0} -4.0}] \
        [model::order {{5 0} -4.0 {6 0} 2.0 {4 7} -1.0 {5 3} 2.0}]
} -result {{{5 0} {4 7} {5 3} {6 0}} {{5 0} {4 7} {5 3} {6 0}}}

set order {{5 0} {4 7} {5 3} {6 0} {6 5}}
foreach {name status result} {
    bracketed   {{5 3} holds {4 7} misses}                  {done {5 3}}
    faster      {{5 3} holds}                                {run {4 7}}
    faster-two  {{5 3} holds {4 7} holds}                    {run {5 0}}
    slower      {{5 3} misses}                               {run {6 0}}
    slower-two  {{5 3} misses {6 0} misses}                  {run {6 5}}
    open        {{5 3} holds {4 7} open}                     {run {4 7}}
    slow-holds  {{5 3} misses {6 0} holds}                   {done {6 0}}
} {
    test step-$name "search step: $name" -body {
        model::step $order $status
    } -result $result
}

test step-none-holds {a search whose every code misses fails} -body {
    failure {model::step {{5 0} {6 0}} {{5 0} misses {6 0} misses}}
} -result {no code holds: every code confirmed misses}

test step-fastest-holds {a search whose fastest code holds fails} -body {
    failure {model::step {{5 0} {6 0}} {{5 0} holds}}
} -result {the fastest code (5 0) holds, so no faster code brackets it}

test step-foreign {a confirmed code outside the order fails} -body {
    failure {model::step {{5 0} {6 0}} {{7 7} holds}}
} -result {confirmed code (7 7) is not in the order}

test first-holding {the first code predicted to reach delta} -body {
    list [model::first_holding {{5 0} {4 7} {5 3}} {{5 0} -4.0 {4 7} 0.18 {5 3} 0.19} 0.19] \
        [failure {model::first_holding {{5 0} {4 7}} {{5 0} -4.0 {4 7} 0.18} 0.19}]
} -result {{5 3} {no code is predicted to hold 0.19 %}}

# ------------------------------------------------------------------------------
# Guardband
# ------------------------------------------------------------------------------
# Fixed clock 60 MHz under a 100 MHz path leaves 40 %; the TRO at 90 MHz
# leaves 10 %, so the guardband falls by 1 - 10 / 40 = 75 %
test guardband-hand {guardband reduction by hand} -body {
    format %.4f [model::guardband_reduction 100.0 60.0 90.0]
} -result 75.0000

test guardband-no-room {a fixed clock at the path leaves no guardband and fails} -body {
    failure {model::guardband_reduction 100.0 100.0 90.0}
} -result {the fixed clock (100.0 MHz) leaves no guardband below the path (100.0 MHz)}

test guardband-garbled {a frequency that is not a number fails} -body {
    failure {model::guardband_reduction 100.0 60.0 ninety}
} -result {f_tro must be a positive frequency, not 'ninety'}

# Least 1 at (1.08, 125); greatest 9 at (1.32, -40); m(1.32, 125) = 4, so
# the supply part is 3 and the temperature part 5
test split-hand {split of the greatest margin into supply and temperature} -body {
    set found [model::split {{1.08 125} 1.0 {1.32 125} 4.0 {1.08 -40} 6.0 {1.32 -40} 9.0}]
    rounded [list [dict get $found least] [dict get $found supply] [dict get $found temperature] \
        [dict get $found greatest]]
} -result {1.0000 3.0000 5.0000 9.0000}

test split-missing {a split without the middle condition fails} -body {
    failure {model::split {{1.08 125} 1.0 {1.32 -40} 9.0}}
} -result {no margin at 1.32 V, 125 C}

# ------------------------------------------------------------------------------
# Rank deck and the guard
# ------------------------------------------------------------------------------
test rank-figures-good {periods of every rank code from a made-up log} -body {
    set found [calib::rank_figures [case rank_good] 1.2]
    rounded [lmap code [calib::rank_codes] {dict get $found [calib::code_name $code]_period_ns}]
} -result {10.0000 12.0000 19.0000 12.5000 15.3000 19.2000}

foreach {name pattern} {
    rank_missing       {measure l6s7_last missing from the ngspice log}
    rank_no_crossing   {the rank deck gives l7s7_low = 0; CLK did not cross its levels in the window}
    rank_wrong_supply  {supply in the rank deck is 1.08 V, not the 1.2 V asked for}
    rank_garbled       {cannot parse ngspice line 'l5s4_last = 3.53Warning: step000E-08'}
} {
    test rank-figures-$name "a rank log fails: $name" -body {
        failure {calib::rank_figures [case $name] 1.2}
    } -result $pattern
}

test rank-deck-short {the rank deck runs the fit and check codes at the short form's cap} -body {
    set settings [calib::rank_settings {ss 1.08 125} [file join $root tests cases tro_accurate stub_tro.spice] 25]
    set deck [calib::rank_deck $settings]
    list [regexp -all {\* Code \((\d), (\d)\)} $deck] [regexp -all {let x = \$probe / 25\n} $deck] \
        [regexp -all {\$probe / 205} $deck] [lrange [file split [dict get $settings dir]] end-1 end] \
        [lindex [split $deck \n] 0]
} -result {6 6 0 {div25 ss_1p08_125c} {TRO codes of the delay model at the short form's cap}}

test rank-deck-accurate {the rank deck at the accurate step has the frequency deck's code lines} -body {
    set netlist [file join $root tests cases tro_accurate stub_tro.spice]
    set deck [calib::rank_deck [calib::rank_settings {ss 1.08 125} $netlist 205]]
    set single [trofreq::deck [trofreq::settings [list -process ss -vdd 1.08 -temp 125 -length 6 \
        -sensitivity 7 -netlist $netlist]]]
    set code [lindex [regexp -inline {\* Code \(6, 7\)\n.*?\nend\n} $single] 0]
    list [regexp -all {let x = \$probe / 205\n} $deck] [expr {[string first $code $deck] > 0}] \
        [lindex [split $deck \n] 0]
} -result {6 1 {TRO codes of the delay model at the accurate step}}

# Bracket of 400 ps halved six times, 6.25 ps, over the shortest period
# 5000 ps: 0.125 %
test bracket-part {the setup bracket over the shortest path period} -body {
    rounded [calib::bracket_part {a {period_ps 9000.0} b {period_ps 5000.0} c {period_ps 7000.0}}]
} -result {0.1250 6.2500 5000.0000}

# ------------------------------------------------------------------------------
# Check of the code table
# ------------------------------------------------------------------------------
proc check_case {name args} {
    return [calib::check [list -codes [file join $::cases $name.tcl] \
        -netlist [file join $::root tests cases tro_accurate stub_tro.spice] \
        -table [file join $::cases table_stub.csv] {*}$args]]
}

test check-good {a code table made on the netlist given passes} -body {
    check_case codes_good
} -output "code table matches the extracted TRO: tt (6 5), ss (6 6), ff (7 3), sf (5 7), fs (6 6)\n"

foreach {name pattern} {
    codes_other     {code table * was made on another netlist than *stub_tro.spice; run calibration/calibrate.tcl again}
    codes_no_sum    {code table * has 0 netlist checksum lines, not one}
    codes_two_sums  {code table * has 2 netlist checksum lines, not one}
    codes_no_fs     {code table * has no code for corner fs}
    codes_other_table    {code table * was made on another path table than *table_stub.csv; run calibration/calibrate.tcl again}
    codes_no_table_sum   {code table * has 0 path table checksum lines, not one}
    codes_gone      {code table not found: *codes_gone.tcl}
} {
    test check-$name "a code table fails the check: $name" -body {
        failure {check_case $name}
    } -match glob -result $pattern
}

test check-no-netlist {a check without the extracted netlist fails} -body {
    failure {check_case codes_good -netlist [file join $::cases none.spice]}
} -match glob -result {extracted TRO netlist not found: *none.spice}

test check-no-table {a check without the path table fails} -body {
    failure {check_case codes_good -table [file join $::cases none.csv]}
} -match glob -result {path table not found: *none.csv}

foreach {name arguments pattern} {
    rank     {-rank 0}                 {-rank must be a positive integer, not '0'}
    jobs     {-jobs two}               {-jobs must be a positive integer, not 'two'}
    netlist  {-netlist none.spice}     {TRO netlist not found: none.spice*}
    option   {-step 1}                 {unknown option -step*}
} {
    test main-$name "calibration options: $name fails" -body {
        failure {calib::main $arguments}
    } -match glob -result $pattern
}

cleanupTests

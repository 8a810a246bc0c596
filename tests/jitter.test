# ------------------------------------------------------------------------------
# jitter.test  Jitter bench: loop, sizing, periods and failures
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench jitter estimate.tcl]
set cases [file join $root tests cases jitter]
file mkdir [file join $root build tests jitter]
configure -tmpdir [file join $root build tests jitter]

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
    set command [list [info nameofexecutable] [file join $::root bench jitter jitter.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
test nets-l4s4 {Length 4, Sensitivity 4: the NAND, eight forward and eight return stages} -body {
    set stages [loop::nets 4 4]
    list [dict size $stages] [dict get $stages f0] [dict get $stages f4] [dict get $stages f5] \
        [dict get $stages r4] [dict get $stages r8] [dict exists $stages f9]
} -result {17 nand sensitive nominal sensitive nominal 0}

test nets-l0s7 {Length 0, Sensitivity 7: four pairs, all sensitive} -body {
    set stages [loop::nets 0 7]
    list [dict size $stages] [lsort -unique [dict values [dict remove $stages f0]]]
} -result {9 sensitive}

test nets-range {a code past 7 fails} -body {
    failure {loop::nets 8 0}
} -match glob -result {a code holds two integers from 0 to 7*}

test sources-lines {one source a net, sized by its kind} -body {
    loop::source_lines {f0 nand f1 sensitive f5 nominal} {nominal 1.5e-07 sensitive 2.5e-07 nand 2e-07} 2e-11
} -result [list \
    "inoise_f0   f0   vss dc 0 trrandom(2 2e-11 0 2e-07 0)" \
    "inoise_f1   f1   vss dc 0 trrandom(2 2e-11 0 2.5e-07 0)" \
    "inoise_f5   f5   vss dc 0 trrandom(2 2e-11 0 1.5e-07 0)"]

test sources-scale {scale 0 keeps the sources at no amplitude} -body {
    loop::source_lines {f5 nominal} {nominal 1.5e-07} 2e-11 0
} -result [list "inoise_f5   f5   vss dc 0 trrandom(2 2e-11 0 0 0)"]

test sources-trnoise {trnoise sources take the same sigma and sample time} -body {
    loop::source_lines {f0 nand f5 nominal} {nominal 1.5e-07 nand 2e-07} 2e-11 1 trnoise
} -result [list \
    "inoise_f0   f0   vss dc 0 trnoise(2e-07 2e-11 0 0)" \
    "inoise_f5   f5   vss dc 0 trnoise(1.5e-07 2e-11 0 0)"]

test sources-noise {a noise source that is neither trrandom nor trnoise fails} -body {
    failure {loop::source_lines {f5 nominal} {nominal 1e-7} 2e-11 1 trwhite}
} -result {noise source must be trrandom or trnoise, not 'trwhite'}

foreach {name stages sources sample scale pattern} {
    kind     {f0 nand}    {nominal 1e-7}  2e-11  1  {no noise source sized for stage kind nand (net f0)}
    zero     {f5 nominal} {nominal 0}     2e-11  1  {noise amplitude of stage kind nominal must be a positive number, not '0'}
    garbled  {f5 nominal} {nominal 1e-7x} 2e-11  1  {noise amplitude of stage kind nominal must be a positive number, not '1e-7x'}
    sample   {f5 nominal} {nominal 1e-7}  0      1  {noise sample time must be a positive number, not '0'}
    scale    {f5 nominal} {nominal 1e-7}  2e-11  -1 {noise scale must be a number of 0 or more, not '-1'}
} {
    test sources-$name "source lines fail: $name" -body {
        failure {loop::source_lines $stages $sources $sample $scale}
    } -result $pattern
}

test body-flat {the TRO body with continued lines joined, other cells left out} -body {
    set body [loop::body [case tro.spice]]
    list [llength $body] [lindex $body 0] [lindex $body end]
} -result {4 {X0 f0 EN VDD VDD sg13_lv_pmos w=1u  l=0.13u} {Cw0 f0 VSS 1e-15}}

foreach {name file pattern} {
    ports  tro_ports.spice  {*: tro has ports 'en len1 len0 len2 sen0 sen1 sen2 clk vdd vss', not 'en len0 len1 len2 sen0 sen1 sen2 clk vdd vss'}
    none   tro_none.spice   {*tro_none.spice has no subcircuit tro}
    open   tro_open.spice   {*: tro has no .ends}
    twice  tro_twice.spice  {*tro_twice.spice defines tro twice}
    gone   tro_gone.spice   {netlist not found: *tro_gone.spice}
} {
    test body-$name "a netlist case fails: $name" -body {
        failure {loop::body [case $file]}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
test integrate-flat {a flat density integrates to its value times the band} -body {
    format %.6e [sizing::integrate {{1e6 1e-16} {1e7 1e-16} {1e9 1e-16}}]
} -result [format %.6e [expr {1e-16 * (1e9 - 1e6)}]]

test integrate-inverse {1/f integrates to the log of the band's ratio} -body {
    format %.6f [sizing::integrate {{1e6 1e-6} {1e8 1e-8}}]
} -result [format %.6f [expr {log(100)}]]

test integrate-rising {a density rising as f integrates to (f2^2 - f1^2) / 2} -body {
    format %.6f [sizing::integrate {{1 1} {3 3}}]
} -result 4.000000

foreach {name pairs pattern} {
    falling  {{1e7 1} {1e6 1}}   {frequencies must rise from above 0, not 1e7 then 1e6}
    zero     {{0 1} {1e6 1}}     {frequencies must rise from above 0, not 0 then 1e6}
    negative {{1e6 1} {1e7 -1}}  {density must be positive, not 1 and -1}
} {
    test integrate-$name "integration fails: $name" -body {
        failure {sizing::integrate $pairs}
    } -result $pattern
}

# Hand calculation: 1e-8 V/rtHz through 10 kohm over 80 MHz to 25 GHz is
# 1e-24 A^2/Hz, and held for 20 ps its standard deviation is
# sqrt(1e-24 / (2 * 20e-12)) = 1.5811e-7 A; the band's output noise is
# sqrt(1e-16 * (25e9 - 80e6)) = 1.5786e-3 V
test sized-hand {a flat made-up spectrum gives the hand-computed source} -body {
    set found [sizing::sized [sizing::read_spectrum [case noise_flat.txt]] \
        [sizing::read_spectrum [case impedance_flat.txt]] 20e-12]
    list [format %.4e [dict get $found density]] [format %.4e [dict get $found sigma]] \
        [format %.4e [dict get $found volts]] [format %.4e [dict get $found edge]]
} -result {1.0000e-24 1.5811e-07 1.5786e-03 1.0000e-24}

test sized-band {spectra over different bands fail} -body {
    failure {sizing::sized [sizing::read_spectrum [case noise_flat.txt]] \
        [sizing::read_spectrum [case impedance_short.txt]] 20e-12}
} -result {noise spans 8e+07 to 2.5e+10 Hz and impedance 8e+07 to 2.00951e+09 Hz, not one band}

foreach {name file pattern} {
    garbled  noise_garbled.txt {cannot parse line ' 2.52982213e+0' of *noise_garbled.txt}
    one      noise_one.txt     {*noise_one.txt holds 1 points, too few to integrate}
    missing  noise_gone.txt    {spectrum not written: *noise_gone.txt}
} {
    test spectrum-$name "a spectrum case fails: $name" -body {
        failure {sizing::read_spectrum [case $file]}
    } -match glob -result $pattern
}

test table-read {the source table's values by kind} -body {
    set table [sizing::read_table [case sources.tcl]]
    list [dict get $table sample] [dict get $table sources sensitive] [dict get $table trip_volts nand]
} -result {2e-11 2.5e-07 0.65}

foreach {name file pattern} {
    none      sources_none.tcl     {*sources_none.tcl sets no trip_volts}
    negative  sources_negative.tcl {*: sources has no positive value for sensitive}
    garbled   sources_garbled.tcl  {*sources_garbled.tcl cannot be read: missing close-brace}
    missing   sources_gone.tcl     {noise source table not found: *sources_gone.tcl}
} {
    test table-$name "a source table case fails: $name" -body {
        failure {sizing::read_table [case $file]}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Match
# ------------------------------------------------------------------------------
set matching [sizing::settings {-corner tt -match nominal -window 1}]

test match-cut {the match holds the nominal stage's cut net and sets its seed} -body {
    set lines [split [sizing::match_deck $matching nominal /nowhere/body.spice 0.62 1.9e-7 1 \
        {r8 1.19962}] \n]
    list [lindex $lines 1] [lsearch -all -inline $lines vhold_*] \
        [expr {"r8" in [dict keys [loop::nets 4 4]]}]
} -result [list .options\ seed=1 [list "vhold_r8  r8   vss dc 1.19962"] 1]

test match-uncut {a stage without a cut holds no other net} -body {
    set lines [split [sizing::match_deck [dict replace $matching seed 3] sensitive \
        /nowhere/body.spice 0.53 1.6e-7 1] \n]
    list [lindex $lines 1] [llength [lsearch -all $lines vhold_*]] [dict get $sizing::stages sensitive cut]
} -result [list ".options seed=3" 0 {}]

test match-level {a garbled hold level fails} -body {
    failure {sizing::circuit_lines $matching nominal /nowhere/body.spice 0.62 {r8 1.2x}}
} -result {hold level of net r8 must be a number, not '1.2x'}

test cut-deck {the cut run reads the nominal stage's cut net at its operating point} -body {
    set lines [split [sizing::cut_deck $matching nominal /nowhere/body.spice 0.62] \n]
    list [lindex $lines 0] [lsearch -inline $lines "let x = v(r8)"] [llength [lsearch -all $lines vhold_*]]
} -result [list "Level of net r8 after the nominal loop stage at its trip" "let x = v(r8)" 0]

# The margin is 5 % of 1.2 V, so 60 mV from either rail
test cut-inside {a cut net just inside the margin passes at either rail} -body {
    list [sizing::check_cut r8 0.059 1.2] [sizing::check_cut r8 1.141 1.2]
} -result {{} {}}

foreach {name level pattern} {
    low     0.061  {cut net r8 sits at 0.061 V, 5.1 % of the supply from a rail, over 5 %}
    high    1.139  {cut net r8 sits at 1.139 V, 5.1 % of the supply from a rail, over 5 %}
    garbled 1.19x  {level of cut net r8 is not a number: '1.19x'}
} {
    test cut-$name "a cut net fails: $name" -body {
        failure {sizing::check_cut r8 $level 1.2}
    } -result $pattern
}

foreach {name seed} {zero 0 garbled 1x} {
    test match-seed-$name "a match seed fails: $name" -body {
        failure {sizing::settings [list -corner tt -match nominal -seed $seed]}
    } -result "-seed must be an integer of 1 or more, not '$seed'"
}

# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------
test periods-equal {equal periods give an RMS of 0} -body {
    set found [jitter::statistics {0 1e-8 2e-8 3e-8 4e-8} 4]
    list [dict get $found periods] [format %.6g [expr {1e9 * [dict get $found mean]}]] \
        [format %.6f [expr {1e12 * [dict get $found rms]}]]
} -result {4 10 0.000000}

# Hand calculation: periods 10, 12, 10, 12 and 10 ns have a mean of 10.8 ns
# and squared deviations 0.64, 1.44, 0.64, 1.44 and 0.64, so the RMS is
# sqrt(4.8 / 4) = 1.095445 ns and its uncertainty 1.095445 / sqrt(8) =
# 0.387298 ns
test periods-alternating {alternating periods give the hand-computed RMS} -body {
    set found [jitter::statistics {0 10e-9 22e-9 32e-9 44e-9 54e-9} 5]
    list [format %.4f [expr {1e9 * [dict get $found mean]}]] \
        [format %.6f [expr {1e9 * [dict get $found rms]}]] \
        [format %.6f [expr {1e9 * [dict get $found uncertainty]}]]
} -result {10.8000 1.095445 0.387298}

test periods-order {the same periods in the other order give the same RMS} -body {
    set found [jitter::statistics {0 12e-9 22e-9 34e-9 44e-9 56e-9} 5]
    list [format %.4f [expr {1e9 * [dict get $found mean]}]] \
        [format %.6f [expr {1e9 * [dict get $found rms]}]]
} -result {11.2000 1.095445}

test periods-count {one period fewer than the count set fails} -body {
    failure {jitter::statistics {0 10e-9 22e-9 32e-9 44e-9 54e-9} 6}
} -result {5 periods found, fewer than the 6 set}

test periods-one {a single period has no spread and fails} -body {
    failure {jitter::spread {1e-8} 1}
} -result {1 periods found, fewer than the 2 needed}

test periods-none {no crossing at all fails} -body {
    failure {jitter::statistics {} 2}
} -result {0 periods found, fewer than the 2 set}

test periods-garbled {a garbled crossing time fails} -body {
    failure {jitter::statistics {0 10e-9 2x2e-9} 2}
} -result {crossing time '2x2e-9' is not a number}

test periods-backwards {crossings that do not rise fail} -body {
    failure {jitter::statistics {0 10e-9 9e-9} 2}
} -result {crossings do not rise in time (10e-9 then 9e-9)}

# ------------------------------------------------------------------------------
# Logs and deck
# ------------------------------------------------------------------------------
set logged [jitter::settings {-corner tt -vdd 1.2 -temp 27 -periods 5}]

test times-read {six crossings from an ngspice log} -body {
    lassign [jitter::times [read_case crossings.txt] $logged] times points
    set found [jitter::statistics $times 5]
    list [llength $times] $points [format %.6f [expr {1e9 * [dict get $found rms]}]]
} -result {6 5300 1.095445}

foreach {name file pattern} {
    failed   crossings_failed.txt  {CLK crossing c8 was not found in the window: fewer periods than the 5 set}
    garbled  crossings_garbled.txt {cannot parse ngspice line 'c6                  =  5.2000Warning: step00e-08'}
    supply   crossings_supply.txt  {supply in the jitter run is 1.08 V, not the 1.2 V asked for}
} {
    test times-$name "a log case fails: $name" -body {
        failure {jitter::times [read_case $file] $logged}
    } -result $pattern
}

test times-missing {a log without the last crossing fails} -body {
    failure {jitter::times [string map {"c8                  =  7.400000e-08\n" ""} [read_case crossings.txt]] $logged}
} -result {measure c8 missing from the ngspice log}

test deck-sources {the deck holds one source a loop net, the seed and the cap} -body {
    set deck [jitter::deck $logged /nowhere/body.spice [sizing::read_table [case sources.tcl]]]
    set lines [split $deck \n]
    list [llength [lsearch -all $lines inoise_*]] [llength [lsearch -all $lines "meas tran c*"]] \
        [lsearch -inline $lines ".options seed=*"] [lsearch -inline $lines "tran *"] \
        [lsearch -inline $lines "inoise_r8 *"]
} -result [list 17 6 .options\ seed=1 "tran 1e-11 104.2n 0 1e-11" \
    "inoise_r8   r8   vss dc 0 trrandom(2 2e-11 0 1.5e-07 0)"]

test deck-trnoise {-noise trnoise writes trnoise sources and keeps the rest of the deck} -body {
    set table [sizing::read_table [case sources.tcl]]
    set held [split [jitter::deck $logged /nowhere/body.spice $table] \n]
    set ramped [split [jitter::deck [dict replace $logged noise trnoise] /nowhere/body.spice $table] \n]
    list [llength [lsearch -all $ramped "* trnoise(*"]] [llength [lsearch -all $ramped "* trrandom(*"]] \
        [lsearch -inline $ramped "inoise_r8 *"] \
        [expr {[lsearch -all -inline -not $held inoise_*] eq [lsearch -all -inline -not $ramped inoise_*]}]
} -result [list 17 0 "inoise_r8   r8   vss dc 0 trnoise(1.5e-07 2e-11 0 0)" 1]

test settings-noise {a garbled noise name fails} -body {
    failure {jitter::settings {-corner tt -vdd 1.2 -temp 27 -noise trnoise2}}
} -result {noise must be trrandom or trnoise, not 'trnoise2' (-noise)}

test settings-periods {fewer than two periods fail} -body {
    failure {jitter::settings {-corner tt -vdd 1.2 -temp 27 -periods 1}}
} -result {periods must be an integer of 2 or more, not '1' (-periods)}

test settings-cap {a step cap that is not a positive number fails} -body {
    failure {jitter::settings {-corner tt -vdd 1.2 -temp 27 -cap 0}}
} -result {cap must be a positive number, not '0' (-cap)}

test settings-seed {a garbled seed fails} -body {
    failure {jitter::settings {-corner tt -vdd 1.2 -temp 27 -seed 1x}}
} -result {seed must be an integer of 1 or more, not '1x' (-seed)}

# ------------------------------------------------------------------------------
# The bench as a command
# ------------------------------------------------------------------------------
test run-no-table {the bench exits non-zero without its source table} -body {
    bench -corner tt -vdd 1.2 -temp 27 -table [case sources_gone.tcl] \
        -netlist [case tro_broken.spice] -dir [file join [temporaryDirectory] no_table]
} -match glob -result {1 {jitter: noise source table not found: *sources_gone.tcl}}

test run-ngspice-fails {the bench exits non-zero when ngspice fails} -body {
    bench -corner tt -vdd 1.2 -temp 27 -table [case sources.tcl] \
        -netlist [case tro_broken.spice] -dir [file join [temporaryDirectory] ngspice_fails]
} -match glob -result {1 {jitter: ngspice*}}

test run-bad-noise {the bench exits non-zero with an unknown noise source} -body {
    bench -corner tt -vdd 1.2 -temp 27 -noise white -table [case sources.tcl] \
        -netlist [case tro_broken.spice] -dir [file join [temporaryDirectory] bad_noise]
} -result {1 {jitter: noise must be trrandom or trnoise, not 'white' (-noise)}}

test run-no-netlist {the bench exits non-zero without a netlist} -body {
    bench -corner tt -vdd 1.2 -temp 27 -table [case sources.tcl] \
        -netlist [case tro_gone.spice] -dir [file join [temporaryDirectory] no_netlist]
} -match glob -result {1 {jitter: netlist not found: *tro_gone.spice}}

# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------
# Hand calculation: (1 mV / 4 V/ns)^2 + (1 mV / 5 V/ns)^2 + 2 (2 mV / 2 V/ns)^2
# = 0.0625 + 0.04 + 2 ps^2 = 2.1025 ps^2, so the period RMS is 1.45 ps
test estimate-hand {two stages' delay noise adds to the hand-computed period RMS} -body {
    format %.4f [expr {1e12 * [estimate::period_rms {f0 nand f1 nominal} {nand 1e-3 nominal 2e-3} \
        {f0 {4e9 -5e9} f1 {2e9 -2e9}}]}]
} -result 1.4500

test estimate-swapped {the kinds' noise swapped gives another figure} -body {
    format %.4f [expr {1e12 * [estimate::period_rms {f0 nand f1 nominal} {nand 2e-3 nominal 1e-3} \
        {f0 {4e9 -5e9} f1 {2e9 -2e9}}]}]
} -result [format %.4f [expr {sqrt(0.25 + 0.16 + 0.5)}]]

foreach {name slopes pattern} {
    missing {f0 {4e9 -5e9}}                     {no slopes for net f1}
    zero    {f0 {4e9 -5e9} f1 {2e9 0}}          {slope of net f1 cannot be used: '0'}
    garbled {f0 {4e9 -5e9} f1 {2e9 -2e9x}}      {slope of net f1 cannot be used: '-2e9x'}
} {
    test estimate-$name "the estimate fails: $name" -body {
        failure {estimate::period_rms {f0 nand f1 nominal} {nand 1e-3 nominal 2e-3} $slopes}
    } -result $pattern
}

test compare-inside {a ratio inside a factor of 1.5 passes, either way} -body {
    list [format %.4f [estimate::compare 1.49 1.0 1.5]] [format %.4f [estimate::compare 1.0 1.49 1.5]]
} -result {1.4900 0.6711}

test compare-high {a ratio just past 1.5 fails} -body {
    failure {estimate::compare 1.51 1.0 1.5}
} -result {the simulated jitter is 1.510 times the estimate, outside a factor of 1.5}

test compare-low {a ratio just below 1 / 1.5 fails} -body {
    failure {estimate::compare 1.0 1.51 1.5}
} -result {the simulated jitter is 0.662 times the estimate, outside a factor of 1.5}

test compare-garbled {a garbled simulated figure fails} -body {
    failure {estimate::compare 1.2x 1.0 1.5}
} -result {measured period RMS must be a positive number, not '1.2x'}

# ------------------------------------------------------------------------------
# Pooled runs
# ------------------------------------------------------------------------------
proc pool {args} {
    set command [list [info nameofexecutable] [file join $::root bench jitter pool.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        "child process exited abnormally"]
    return [list $status [lindex $lines end-3] [lindex $lines end]]
}

# Hand calculation: the five alternating periods twice have squared
# deviations summing to 9.6 ns^2, so the RMS is sqrt(9.6 / 9) = 1.0328 ns
test pool-two {two runs pool into one sample} -body {
    pool -periods 5 [case crossings.txt] [case crossings.txt]
} -result {0 {period_rms_ps      = 1032.7956} {periods            = 10}}

test pool-one {one run is not a pool} -body {
    lindex [pool -periods 5 [case crossings.txt]] 2
} -result {pool: pooling needs two run logs or more, not 1}

test pool-short {a run with fewer periods than the count fails} -body {
    lindex [pool -periods 5 [case crossings.txt] [case crossings_failed.txt]] 2
} -result {pool: CLK crossing c8 was not found in the window: fewer periods than the 5 set}

test pool-missing {a missing run log fails} -body {
    lindex [pool -periods 5 [case crossings.txt] [case crossings_gone.txt]] 2
} -match glob -result {pool: run log not found: *crossings_gone.txt}

cleanupTests

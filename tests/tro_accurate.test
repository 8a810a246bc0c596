# ------------------------------------------------------------------------------
# tro_accurate.test  TRO frequency deck and figures at the accurate step
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench tro sweep.tcl]
set cases [file join $root tests cases tro_accurate]
file mkdir [file join $root build tests tro_accurate]
configure -tmpdir [file join $root build tests tro_accurate]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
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

# Settings of one code at ss, 1.08 V, 125 C on a stand-in netlist
proc settings {length sensitivity args} {
    return [trofreq::settings [list -process ss -vdd 1.08 -temp 125 -length $length \
        -sensitivity $sensitivity -netlist [file join $::cases stub_tro.spice] {*}$args]]
}

# Lines of deck A that deck B does not have
proc only_in {a b} {
    set other [split $b \n]
    return [lmap line [split $a \n] {expr {$line in $other ? [continue] : $line}}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Hand calculation: one period from t_first to t_last,
# 2.98331e-8 - 1.81213e-8 = 1.17118e-8 s, so 85.384 MHz
test figures-good {frequency, cap and run figures of a good log} -body {
    set result [trofreq::figures [case good] 1.2 205]
    list [format %.3f [dict get $result f_tro_mhz]] [format %.4f [dict get $result period_ns]] \
        [format %.3f [dict get $result cap_ps]] [format %.1f [dict get $result cap_over_period]] \
        [dict get $result retries] [dict get $result simulated_ns]
} -result {85.384 11.7118 22.690 516.2 0 89.8734}

foreach {name pattern} {
    wrong_supply  {supply in the TRO run is 1.08 V, not the 1.2 V asked for}
    no_crossing   {the TRO run gives t_last = 0; CLK did not cross its levels in the window}
    cap_not_probe {the TRO run's cap 4.53794E-11 s is not the probe period 4.65139E-09 s over 205}
    missing_line  {measure probe_period missing from the ngspice log}
    garbled       {cannot parse ngspice line 't_first = 1.81Warning: interpolation213E-08'}
    zero_period   {the TRO run gives a period of 0.0 s}
} {
    test figures-$name "the $name case fails" -body {
        failure {trofreq::figures [case $name] 1.2 205}
    } -result $pattern
}

test figures-given {a log of a deck given its probe has no coarse period} -body {
    list [format %.3f [dict get [trofreq::figures [case given] 1.2 205 1] f_tro_mhz]] \
        [failure {trofreq::figures [case given] 1.2 205}]
} -result {85.384 {measure coarse_period missing from the ngspice log}}

test figures-other-div {a log read with another cap division fails} -body {
    failure {trofreq::figures [case good] 1.2 200}
} -match glob -result {the TRO run's cap * is not the probe period * over 200}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
test deck-code-lines {two codes at one condition differ only in the code's own lines} -body {
    set long [trofreq::deck [settings 7 7]]
    set short [trofreq::deck [settings 3 7]]
    only_in $long $short
} -result [list "TRO at Length 7, Sensitivity 7, accurate step" "* Code (7, 7)" \
    "alter vlen2 dc = \$supply" \
    "let x = 0.2e-9 + [expr {2.8 * (1 + 0.25 * 7 + 0.16 * 7)}] * \$probe"]

test deck-cap {the cap is the probe period over cap_div, or over -div} -body {
    list [regexp -all {let x = \$probe / 205\n} [trofreq::deck [settings 7 7]]] \
        [regexp -all {let x = \$probe / 800\n} [trofreq::deck [settings 7 7 -div 800]]] \
        [regexp -all {\$probe / 205} [trofreq::deck [settings 7 7 -div 800]]]
} -result {1 1 0}

test deck-given-probe {a deck given its probe runs only the code, at the probe's cap} -body {
    set given [trofreq::deck [settings 7 7 -probe 4.71915]]
    set probed [trofreq::deck [settings 7 7]]
    list [regexp -all {\ntran } $given] [regexp -all {\ntran } $probed] \
        [regexp {\nset probe = "4.71915e-9"\n} $given] \
        [regexp -all {let x = \$probe / 205\n} $given] \
        [regexp {coarse_period} $given] [regexp {echo "coarse_period = \$coarse"} $probed]
} -result {1 3 1 1 0 1}

test deck-models {the deck loads the corner section, temperature and supply} -body {
    set deck [trofreq::deck [settings 0 0]]
    list [regexp {\.lib \S+cornerMOSlv.lib mos_ss\n\.temp 125\n\.param vdd=1.08\n\.option klu\n} $deck]
} -result 1

test deck-window-units {period estimate of a code in (0, 0) periods} -body {
    list [trofreq::period_units 0 0] [trofreq::period_units 7 7] [trofreq::period_units 0 7]
} -result [list 1.0 [expr {1 + 0.25 * 7 + 0.16 * 7}] [expr {1 + 0.16 * 4}]]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
test settings-run-name {run folders name the condition, the code and another division} -body {
    list [trofreq::run_name [settings 7 7]] [trofreq::run_name [settings 7 7 -div 800]]
} -result {ss_1p08_125c_l7s7 ss_1p08_125c_l7s7_div800}

foreach {name extra pattern} {
    process  {-process nokit}  {process must be one of tt ss ff sf fs, not 'nokit'*}
    length   {-length 8}       {length must be a code from 0 to 7, not '8'*}
    vdd      {-vdd 1.2V}       {vdd must be a number, not '1.2V'*}
    div      {-div 0}          {div must be a positive integer, not '0'*}
    probe    {-probe 4.7e-9}   {probe must be a period in ns such as 4.71915, not '4.7e-9'*}
    zero     {-probe 0.0}      {probe must be a period in ns such as 4.71915, not '0.0'*}
    netlist  {-netlist none.spice} {TRO netlist not found: none.spice*}
    option   {-step 1}         {unknown option -step*}
} {
    test settings-$name "a bad $name fails" -body {
        failure {settings 7 7 {*}$extra}
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
foreach {name arguments pattern} {
    odd-codes {-codes {7 7 3}}          {-codes needs pairs of Length and Sensitivity, not '7 7 3'}
    no-codes  {-jobs 2}                 {-codes needs pairs of Length and Sensitivity, not ''}
    jobs      {-codes {7 7} -jobs 0}    {-jobs must be a positive integer, not '0'}
    option    {-codes {7 7} -step 1}    {unknown option -step*}
} {
    test sweep-options-$name "sweep options: $name fails" -body {
        failure {sweep::options $arguments}
    } -match glob -result $pattern
}

test sweep-runs {every code at every condition, in order} -body {
    set runs [sweep::runs [sweep::options [list -codes {3 7 7 7} -processes {ss ff} \
        -netlist [file join $::cases stub_tro.spice]]]]
    list [llength $runs] [trofreq::run_name [lindex $runs 0]] [trofreq::run_name [lindex $runs end]]
} -result {60 ss_1p08_m40c_l3s7 ff_1p32_125c_l7s7}

test sweep-key {the key follows the netlist's content and the code} -body {
    set copy [file join [tcltest::temporaryDirectory] tro_accurate_stub.spice]
    file copy -force [file join $::cases stub_tro.spice] $copy
    set first [sweep::key [settings 7 7 -netlist $copy]]
    set code [sweep::key [settings 6 7 -netlist $copy]]
    set channel [open $copy a]
    puts $channel "* one more line"
    close $channel
    set sweep::netlist_sums [dict create]
    set changed [sweep::key [settings 7 7 -netlist $copy]]
    file delete $copy
    list [expr {$first eq $code}] [expr {$first eq $changed}]
} -result {0 0}

test sweep-cache {a stored result is read back only under its own key} -body {
    set run [settings 7 7 -dir [file join [tcltest::temporaryDirectory] tro_accurate_cache]]
    file mkdir [dict get $run dir]
    set channel [open [file join [dict get $run dir] result.txt] w]
    puts $channel "key abc\nf_tro_mhz = 34.7597\nwall_s = 60.5"
    close $channel
    set found [list [sweep::cached $run abc] [sweep::cached $run abd]]
    file delete -force [dict get $run dir]
    set found
} -result {{f_tro_mhz 34.7597 wall_s 60.5} {}}

# Runs of run_cached are plain shell commands here, so no ngspice is needed.
# The calls run in a tclsh of their own, because the job runner times its
# runs with clock, which batch Magic does not give the tests.
proc run_cached {folder commands required jobs} {
    set base [file join [tcltest::temporaryDirectory] tro_accurate_runs $folder]
    set script [list source [file join $::root bench tro sweep.tcl]]
    append script \n [list set base $base] \n [list set commands $commands] \n {
        set runs {}
        set index 0
        foreach command $commands {
            set dir [file join $base $index]
            file mkdir $dir
            lappend runs [list $dir key$index [list sh -c $command] run$index]
            incr index
        }
    }
    append script \n [list set required $required] \n [list set jobs $jobs] \n {
        if {[catch {sweep::run_cached $runs $required $jobs} found]} {
            puts "error: $found"
        } else {
            puts [lmap figures $found {list [dict get $figures f] [dict get $figures cached]}]
        }
    }
    return [exec tclsh << $script]
}

test sweep-run-cached {a run's figures are kept and read back from the cache} -body {
    file delete -force [file join [tcltest::temporaryDirectory] tro_accurate_runs kept]
    list [run_cached kept {{echo "f = 2.5"} {echo "f = 3.5"}} f 2] \
        [run_cached kept {{echo "f = 2.5"} {echo "f = 3.5"}} f 2]
} -result {{{2.5 0} {3.5 0}} {{2.5 1} {3.5 1}}}

test sweep-run-failed {a failed run fails the call with its name and output} -body {
    file delete -force [file join [tcltest::temporaryDirectory] tro_accurate_runs failed]
    run_cached failed {{echo broken; exit 1}} f 1
} -result {error: run0: broken}

test sweep-run-missing-figure {a run that does not print a required figure fails} -body {
    file delete -force [file join [tcltest::temporaryDirectory] tro_accurate_runs missing]
    run_cached missing {{echo "g = 1"}} f 1
} -match glob -result {error: run0: g = 1*figure f missing from the output}

cleanupTests

# ------------------------------------------------------------------------------
# setup.tcl  Setup of the capturing flip-flop by bisection
# ------------------------------------------------------------------------------
# Sourced by fpath.tcl, which holds the namespace's settings.

proc fpath::setup_names {} {
    return {supply qstart_rise tcq_rise qend_rise qstart_fall tcq_fall qend_fall}
}

# Clock-to-Q in seconds of the long-setup reference run
proc fpath::setup_reference {text vdd} {
    set values [spice::measures $text [setup_names]]
    spice::require $values [setup_names] "the long-setup reference run"
    check_supply $values $vdd "the long-setup reference run"
    set reference [dict create]
    foreach polarity {rise fall} {
        set tcq [dict get $values tcq_$polarity]
        if {![setup_passes $values $polarity $tcq $vdd]} {
            error "the long-setup reference run fails for [expr {$polarity eq "rise" ? "rising" : "falling"}] data"
        }
        dict set reference $polarity $tcq
    }
    return $reference
}

# A run passes when clock-to-Q triggers on the clock edge under test, is at
# most 1.10 times the reference, and Q has reached 0.9 VDD (rising data) or
# 0.1 VDD (falling data) by the end of the run.
proc fpath::setup_passes {values polarity reference vdd} {
    variable push_out

    set start [dict get $values qstart_$polarity]
    set tcq [dict get $values tcq_$polarity]
    set end [dict get $values qend_$polarity]
    if {$start eq "failed" || $end eq "failed"} {
        error "Q level measure did not trigger in a setup run"
    }

    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    if {($polarity eq "rise" && $start >= $low) || ($polarity eq "fall" && $start <= $high)} {
        set data [expr {$polarity eq "rise" ? "rising" : "falling"}]
        error "Q of the flip-flop for $data data is $start V at the clock edge, so the old value was not loaded"
    }

    if {$tcq eq "failed" || $tcq <= 0} {
        return 0
    }
    # The push-out limit allows for rounding in the last printed digit
    if {$tcq > $push_out * $reference * (1 + 1e-9)} {
        return 0
    }
    if {$polarity eq "rise"} {
        return [expr {$end > $high}]
    }
    return [expr {$end < $low}]
}

# Bisects every polarity of a bracket dict {polarity {fail pass}} at once.
# trial takes a dict of setup times and returns a dict of pass flags. The
# passing end is kept, and each end must have been seen to fail or pass.
proc fpath::bisect {brackets steps trial} {
    set seen [dict create]
    dict for {polarity ends} $brackets {
        dict set seen $polarity {0 0}
    }

    for {set n 0} {$n < $steps} {incr n} {
        set middles [dict create]
        dict for {polarity ends} $brackets {
            lassign $ends fail pass
            dict set middles $polarity [expr {($fail + $pass) / 2.0}]
        }
        set passed [{*}$trial $middles]
        dict for {polarity middle} $middles {
            lassign [dict get $brackets $polarity] fail pass
            lassign [dict get $seen $polarity] fail_seen pass_seen
            if {[dict get $passed $polarity]} {
                dict set brackets $polarity [list $fail $middle]
                dict set seen $polarity [list $fail_seen 1]
            } else {
                dict set brackets $polarity [list $middle $pass]
                dict set seen $polarity [list 1 $pass_seen]
            }
        }
    }

    set result [dict create]
    dict for {polarity ends} $brackets {
        lassign $ends fail pass
        lassign [dict get $seen $polarity] fail_seen pass_seen
        set data [expr {$polarity eq "rise" ? "rising" : "falling"}]
        if {!$fail_seen} {
            error "setup bisection for $data data did not converge: no run failed down to $pass ps"
        }
        if {!$pass_seen} {
            error "setup bisection for $data data did not converge: no run passed up to $pass ps"
        }
        dict set result $polarity $pass
    }
    return $result
}

proc fpath::setup_times {settings ports slews} {
    variable reference
    variable bracket
    variable steps
    variable test_edge
    variable settle
    variable trial_count 0

    set vdd [dict get $settings vdd]
    set stop [expr {$test_edge + $settle}]
    set deck [setup_deck $settings $ports [dict create rise $reference fall $reference] $slews]
    set tcq_reference [setup_reference [simulate $settings setup_reference $deck $stop] $vdd]

    set trial [list apply {{settings ports slews tcq_reference stop setups} {
        variable trial_count
        incr trial_count
        set vdd [dict get $settings vdd]
        set deck [setup_deck $settings $ports $setups $slews]
        set text [simulate $settings setup_step$trial_count $deck $stop]
        set values [spice::measures $text [setup_names]]
        check_supply $values $vdd "setup step $trial_count"
        set passed [dict create]
        foreach polarity {rise fall} {
            dict set passed $polarity [setup_passes $values $polarity [dict get $tcq_reference $polarity] $vdd]
        }
        return $passed
    } ::fpath} $settings $ports $slews $tcq_reference $stop]
    return [bisect [dict create rise $bracket fall $bracket] $steps $trial]
}

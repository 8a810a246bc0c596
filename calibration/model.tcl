# ------------------------------------------------------------------------------
# model.tcl  Delay model, search and guardband of the calibration
# ------------------------------------------------------------------------------
# No file is read and no simulation is run here.
#
# At one condition the period is P = a + b k + c s + e [Length = 7], with
# k = 4 + Length and s = min(Sensitivity, k); the codes (4, 0), (6, 0),
# (6, 7) and (7, 0) fix the four coefficients exactly.

namespace eval model {
    variable fit_codes {{4 0} {6 0} {6 7} {7 0}}
}

# ------------------------------------------------------------------------------
# Delay model
# ------------------------------------------------------------------------------
proc model::check_code {code} {
    if {[llength $code] != 2} {
        error "a code is a Length and a Sensitivity, not '$code'"
    }
    foreach value $code {
        if {![string is integer -strict $value] || $value < 0 || $value > 7} {
            error "a code holds two integers from 0 to 7, not '$code'"
        }
    }
}

# A finite number in decimal form; Tcl's own test also takes nan and inf
proc model::number {value} {
    return [regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]
}

proc model::positive {value} {
    return [expr {[number $value] && $value > 0}]
}

proc model::check_period {period what} {
    if {![positive $period]} {
        error "$what must be a positive period, not '$period'"
    }
}

# Coefficients {a b c e} from a dict of periods keyed by the four fit codes
proc model::fit {periods} {
    variable fit_codes
    foreach code $fit_codes {
        if {![dict exists $periods $code]} {
            error "no period for fit code ($code)"
        }
        check_period [dict get $periods $code] "the period of code ($code)"
    }
    set p40 [dict get $periods {4 0}]
    set p60 [dict get $periods {6 0}]
    set p67 [dict get $periods {6 7}]
    set p70 [dict get $periods {7 0}]
    set b [expr {($p60 - $p40) / 2.0}]
    set a [expr {$p40 - 8.0 * $b}]
    set c [expr {($p67 - $p60) / 7.0}]
    set e [expr {$p70 - $a - 11.0 * $b}]
    return [dict create a $a b $b c $c e $e]
}

proc model::predict {coefficients code} {
    check_code $code
    lassign $code length sensitivity
    set k [expr {4 + $length}]
    set s [expr {min($sensitivity, $k)}]
    dict with coefficients {
        return [expr {$a + $b * $k + $c * $s + ($length == 7 ? $e : 0.0)}]
    }
}

# Every code of the TRO, Length first
proc model::codes {} {
    set codes {}
    for {set length 0} {$length < 8} {incr length} {
        for {set sensitivity 0} {$sensitivity < 8} {incr sensitivity} {
            lappend codes [list $length $sensitivity]
        }
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# (f_path - f_tro) / f_path in %, from f_path in MHz and the TRO period in ns
proc model::margin {f_path period} {
    check_period $period "the TRO period"
    if {![positive $f_path]} {
        error "f_path must be a positive frequency, not '$f_path'"
    }
    set f_tro [expr {1e3 / $period}]
    return [expr {100.0 * ($f_path - $f_tro) / $f_path}]
}

# Least and greatest of a dict of margins keyed by condition: {least
# condition greatest condition}. Of equal values the first listed is kept.
proc model::extremes {margins} {
    if {![dict size $margins]} {
        error "no margins to compare"
    }
    set least ""
    set greatest ""
    dict for {condition value} $margins {
        if {![number $value]} {
            error "margin at $condition is not a number: '$value'"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $condition]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $condition]
        }
    }
    return [concat $least $greatest]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
# Codes in order of predicted least margin, from the fastest code up; of
# equal margins the lower code comes first
proc model::order {predicted} {
    set pairs {}
    dict for {code value} $predicted {
        check_code $code
        lappend pairs [list $value {*}$code]
    }
    set sorted [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $pairs]]]
    return [lmap pair $sorted {lrange $pair 1 2}]
}

# Next step of a corner's search. ORDER lists the codes from the fastest;
# STATUS maps each confirmed code to "holds" (every condition run, none
# below delta), "misses" (one at least below delta) or "open" (some run,
# none below delta yet). Returns {done CODE} once a code that holds is
# bracketed by the next faster code, which misses, and {run CODE} for the
# code to confirm next. A search that runs out of slower codes fails.
proc model::step {order status} {
    set holds {}
    set misses {}
    foreach code [dict keys $status] {
        set index [lsearch -exact $order $code]
        if {$index < 0} {
            error "confirmed code ($code) is not in the order"
        }
        switch -- [dict get $status $code] {
            holds  {lappend holds $index}
            misses {lappend misses $index}
            open   {return [list run $code]}
            default {error "status of code ($code) is '[dict get $status $code]'"}
        }
    }
    if {[llength $holds]} {
        set first [tcl::mathfunc::min {*}$holds]
        if {$first == 0} {
            error "the fastest code ([lindex $order 0]) holds, so no faster code brackets it"
        }
        if {$first - 1 in $misses} {
            return [list done [lindex $order $first]]
        }
        return [list run [lindex $order [expr {$first - 1}]]]
    }
    set next [expr {[llength $misses] ? [tcl::mathfunc::max {*}$misses] + 1 : -1}]
    if {$next < 0} {
        error "no code confirmed and none proposed"
    }
    if {$next >= [llength $order]} {
        error "no code holds: every code confirmed misses"
    }
    return [list run [lindex $order $next]]
}

# First code in ORDER whose predicted least margin reaches DELTA
proc model::first_holding {order predicted delta} {
    foreach code $order {
        if {[dict get $predicted $code] >= $delta} {
            return $code
        }
    }
    error "no code is predicted to hold $delta %"
}

# ------------------------------------------------------------------------------
# Guardband
# ------------------------------------------------------------------------------
# Reduction of the guardband, in %, against a fixed clock F_FIXED: the
# fixed clock leaves (f_path - f_fixed) / f_path, the TRO (f_path - f_tro)
# / f_path, all in MHz (reference thesis, section 2.2)
proc model::guardband_reduction {f_path f_fixed f_tro} {
    foreach {name value} [list f_path $f_path f_fixed $f_fixed f_tro $f_tro] {
        if {![positive $value]} {
            error "$name must be a positive frequency, not '$value'"
        }
    }
    if {$f_fixed >= $f_path} {
        error "the fixed clock ($f_fixed MHz) leaves no guardband below the path ($f_path MHz)"
    }
    set fixed [expr {($f_path - $f_fixed) / $f_path}]
    set tro [expr {($f_path - $f_tro) / $f_path}]
    return [expr {100.0 * (1.0 - $tro / $fixed)}]
}

# Split of the greatest margin of a code: MARGINS maps {vdd temp} to a
# margin. From the condition of the least margin (v0, t0) to that of the
# greatest (v1, t1), the supply part is m(v1, t0) - m(v0, t0) and the
# temperature part m(v1, t1) - m(v1, t0); the least margin is the rest.
proc model::split {margins} {
    lassign [extremes $margins] least low greatest high
    lassign $low v0 t0
    lassign $high v1 t1
    if {![dict exists $margins [list $v1 $t0]]} {
        error "no margin at $v1 V, $t0 C"
    }
    set middle [dict get $margins [list $v1 $t0]]
    return [dict create least $least supply [expr {$middle - $least}] \
        temperature [expr {$greatest - $middle}] greatest $greatest]
}

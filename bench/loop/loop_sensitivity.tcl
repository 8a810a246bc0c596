# ------------------------------------------------------------------------------
# loop_sensitivity.tcl  Loop supply sensitivity per Sensitivity code
# ------------------------------------------------------------------------------
set loop_home [file dirname [file normalize [info script]]]
source [file join $loop_home .. path fpath.tcl]
source [file join $loop_home .. sensitivity decks.tcl]
source [file join $loop_home .. sensitivity figures.tcl]

namespace eval loop_s {
    variable root [file dirname [file dirname $::loop_home]]
    variable folder [file join $root build loop_sensitivity]
    variable pairs 11
    variable always 4
    variable lengths {4 7}
    variable codes {0 1 2 3 4 5 6 7}
    variable supplies {1.08 1.32}
    variable jobs 6

    # Step cap in ns, periods left to settle and periods measured. The first
    # rising edge of F0 comes about half a period after EN rises.
    variable time_step 0.02
    variable settle 1
    variable measured 2

    # Stop time over the period that the rings of the sensitivity study
    # predict, with one period more than the edges measured. The loop ran 18 %
    # faster than that estimate at tt, 1.08 V, Length 7, Sensitivity 7
    # (long_l035), so 1.1 is margin; a run that stops too soon fails its
    # measure.
    variable stop_margin 1.1

    # f_path in MHz at 1.08 V and 1.32 V at each corner's own temperature
    # (Nonaring critical-path replica, section 4, depth 50)
    variable path_mhz {
        tt {149.99 229.49}
        ss {120.47 182.12}
        ff {189.28 288.13}
        sf {153.43 235.02}
        fs {146.36 225.08}
    }
}

# ------------------------------------------------------------------------------
# Codes and path
# ------------------------------------------------------------------------------
# ACT and TURN of pairs 1 to 11, then SENS, for one Length and Sensitivity code
proc loop_s::levels {length code} {
    variable pairs
    variable always
    if {![string is integer -strict $length] || $length < 0 || $length > 7} {
        error "loop_s: Length '$length' is not a code from 0 to 7"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "loop_s: Sensitivity '$code' is not a code from 0 to 7"
    }
    set last [expr {$always + $length}]
    set levels {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend levels [list [expr {$pair <= $last}] [expr {$pair == $last}] [expr {$pair <= $code}]]
    }
    return $levels
}

proc loop_s::path_s {corner} {
    variable path_mhz
    if {![dict exists $path_mhz $corner]} {
        error "loop_s: no path frequencies for corner '$corner'"
    }
    sensitivity::supply_sensitivity {*}[dict get $path_mhz $corner]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
proc loop_s::run_name {variant corner vdd length code} {
    return "${variant}_${corner}_[sensitivity::supply_tag $vdd]_l${length}_s${code}"
}

# Period estimate in ns from the ring logs of the sensitivity study
proc loop_s::period_ns {variant corner vdd length code} {
    set runs [file join $::loop_s::root build sensitivity runs]
    set delays {}
    foreach mode {nominal sensitive} {
        set path [file join $runs [sensitivity::ring_name $variant $mode $corner $vdd].log]
        if {![file readable $path]} {
            error "loop_s: no ring log $path; run the sensitivity study for $variant first"
        }
        lappend delays [dict get [sensitivity::ring $path] delay_ps]
    }
    return [expr {2e-3 * [sensitivity::loop_delay $length $code {*}$delays]}]
}

proc loop_s::deck {variant corner vdd length code period} {
    variable root
    variable time_step
    variable settle
    variable measured
    variable stop_margin
    variable pairs

    set setup [sensitivity::corner $corner]
    set params [sensitivity::variant $variant]
    set stop [expr {1.0 + ($settle + $measured + 1) * $period * $stop_margin}]
    set stop [format %.1f $stop]

    set lines [list "Loop at Length $length, Sensitivity $code, $variant, $corner $vdd V" \
        [sensitivity::banner [run_name $variant $corner $vdd $length $code].spice \
             "Schematic loop for the supply sensitivity, generated"] \
        "" \
        ".lib [spice::kit_path libs.tech ngspice models cornerMOSlv.lib] [dict get $setup model]"]
    foreach cell {tristate_inverter delay_cell decode_inverter decode_nand delay_pair startup_nand} {
        lappend lines ".include [file join $root netlist $cell.spice]"
    }
    lappend lines "" \
        [string map [list "tristate_$variant " "tristate_sensitive "] [sensitivity::subckt $variant]] \
        "" \
        ".temp [dict get $setup temp]" \
        ".param vdd=$vdd" \
        "" \
        "vsupply vdd 0 {vdd}" \
        "vground vss 0 0" \
        "ven     en  0 pwl(0 0 1n 0 1.02n {vdd})" \
        ""

    # Codes are held for the whole run, and EN rises from the loop at rest
    set pair 0
    foreach level [levels $length $code] {
        incr pair
        foreach net {act turn sens} value $level {
            lappend lines [format "v%s%d %s%d 0 %s" $net $pair $net $pair [expr {$value ? "{vdd}" : 0}]]
        }
    }
    lappend lines "" "xnand en r1 f0 vdd vss startup_nand"
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set rin [expr {$pair == $pairs ? "vss" : "r[expr {$pair + 1}]"}]
        lappend lines [format "xpair%d f%d f%d %s r%d act%d turn%d sens%d vdd vss delay_pair" \
                           $pair [expr {$pair - 1}] $pair $rin $pair $pair $pair $pair]
    }
    set first [expr {$settle + 1}]
    set last [expr {$first + $measured}]
    lappend lines "" \
        ".control" \
        "tran ${time_step}n ${stop}n 0 ${time_step}n" \
        "let vmid = 0.5 * $vdd" \
        "meas tran cross_first when v(f0)=\$&vmid rise=$first" \
        "meas tran cross_last  when v(f0)=\$&vmid rise=$last" \
        "let f_mhz  = 1e-6 * $measured / (cross_last - cross_first)" \
        "let tran_ns = $stop" \
        "print f_mhz" \
        "print tran_ns" \
        "rusage time" \
        "quit" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Frequency of one finished run. A simulator error, a failed measure or a
# missing or garbled frequency fails.
proc loop_s::result {path} {
    set text [sensitivity::read_log $path]
    if {[regexp -line {^\s*meas\s+tran\s+(\S+)\s.*failed!\s*$} $text - name]} {
        error "loop_s: $path: measure $name failed; the loop may not oscillate or the run may stop too soon"
    }
    set errors [spice::log_errors $text]
    if {[llength $errors]} {
        error "loop_s: $path: ngspice reports '[lindex $errors 0]'"
    }
    set figures [sensitivity::parse_figures $text {f_mhz tran_ns} $path]
    if {[dict get $figures f_mhz] <= 0} {
        error "loop_s: $path: frequency [dict get $figures f_mhz] MHz is not above 0"
    }
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        dict set figures cpu_s $seconds
    }
    return $figures
}

proc loop_s::write_run {variant corner vdd length code} {
    variable folder
    set name [run_name $variant $corner $vdd $length $code]
    set dir [file join $folder $variant $name]
    file mkdir $dir
    spice::spiceinit $dir
    set channel [open [file join $dir deck.spice] w]
    puts -nonewline $channel [deck $variant $corner $vdd $length $code \
                                  [period_ns $variant $corner $vdd $length $code]]
    close $channel
    return $dir
}

proc loop_s::start {dir} {
    variable running
    set channel [open "|sh -c {cd $dir && ngspice -b deck.spice > run.log 2>&1; echo \$?}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list loop_s::finish $channel $dir]
    dict set running $dir [clock milliseconds]
}

proc loop_s::finish {channel dir} {
    variable running
    variable queue
    variable done
    variable failures
    append ::loop_s::status($dir) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $channel
    set seconds [expr {([clock milliseconds] - [dict get $running $dir]) / 1000.0}]
    dict unset running $dir
    set message ""
    if {[string trim $::loop_s::status($dir)] ne "0"} {
        set message "ngspice exit [string trim $::loop_s::status($dir)]"
    } elseif {[catch {result [file join $dir run.log]} figures]} {
        set message $figures
    } else {
        set message [format "%.3f MHz" [dict get $figures f_mhz]]
    }
    if {![string match *MHz $message]} {
        incr failures
    }
    puts [format "%-40s %7.1f s  %s" [file tail $dir] $seconds $message]
    flush stdout
    if {[llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {![dict size $running]} {
        set done 1
    }
}

proc loop_s::run_all {dirs} {
    variable jobs
    variable running [dict create]
    variable queue $dirs
    variable failures 0
    while {[llength $queue] && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {[dict size $running]} {
        vwait loop_s::done
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# S per code at one corner and Length; frequencies is a dict of
# "vdd code" -> MHz for both supplies and every code
proc loop_s::code_s {frequencies} {
    variable codes
    variable supplies
    lassign $supplies low high
    set result {}
    foreach code $codes {
        foreach vdd $supplies {
            if {![dict exists $frequencies [list $vdd $code]]} {
                error "loop_s: no frequency at $vdd V and Sensitivity $code"
            }
        }
        lappend result $code [sensitivity::supply_sensitivity \
            [dict get $frequencies [list $low $code]] [dict get $frequencies [list $high $code]]]
    }
    return $result
}

# Code whose S lies nearest the target, with its S and S minus the target;
# the lower code wins a tie
proc loop_s::nearest {code_s target} {
    if {![llength $code_s]} {
        error "loop_s: no codes to choose from"
    }
    set best ""
    foreach {code value} $code_s {
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $code < $best)} {
            set best $code
            set best_distance $distance
            set best_value $value
        }
    }
    return [list $best $best_value [expr {$best_value - $target}]]
}

# Frequency error in per cent that an S difference leaves over the supply
# range: the frequency ratio over 0.24 V is exp(S x 0.24 V), so a difference
# dS moves it by about dS x 0.24 V
proc loop_s::residual_pct {difference} {
    return [expr {100.0 * abs($difference) * ($sensitivity::v_high - $sensitivity::v_low)}]
}

# The codes bracket the target when it lies between their least and largest S
proc loop_s::brackets {code_s target} {
    set values [dict values $code_s]
    expr {[tcl::mathfunc::min {*}$values] <= $target && $target <= [tcl::mathfunc::max {*}$values]}
}

proc loop_s::read_runs {variant} {
    variable folder
    variable lengths
    variable codes
    variable supplies
    set results [dict create]
    foreach {corner - - -} $sensitivity::corners {
        foreach length $lengths {
            foreach vdd $supplies {
                foreach code $codes {
                    set name [run_name $variant $corner $vdd $length $code]
                    set figures [result [file join $folder $variant $name run.log]]
                    dict set results $corner $length [list $vdd $code] [dict get $figures f_mhz]
                }
            }
        }
    }
    return $results
}

proc loop_s::report {variant} {
    variable lengths
    variable codes
    set results [read_runs $variant]
    set summary {}
    foreach length $lengths {
        set rows {}
        dict for {corner by_length} $results {
            set code_s [code_s [dict get $by_length $length]]
            set target [path_s $corner]
            set row [list $corner [format %.3f $target]]
            foreach {code value} $code_s {
                lappend row [format %.3f $value]
            }
            lappend rows $row
            lassign [nearest $code_s $target] best value difference
            lappend summary [list $corner $length [format %.3f $target] $best [format %.3f $value] \
                [format %+.3f $difference] [format %.2f [residual_pct $difference]] \
                [expr {[brackets $code_s $target] ? "yes" : "no"}]]
        }
        sensitivity::rst_table "S of the loop in 1/V at Length $length, $variant, per Sensitivity code." \
            [concat Corner Path [lmap code $codes {string cat "S$code"}]] $rows
    }
    sensitivity::rst_table "Nearest code, $variant." \
        {Corner Length "Path S" "Nearest code" "Loop S" "Difference" "Residual %" "Bracketed"} \
        [lsort -index 1 -integer $summary]

    set rows {}
    dict for {corner by_length} $results {
        foreach length $lengths {
            set row [list $corner $length]
            foreach vdd $::loop_s::supplies {
                foreach code {0 7} {
                    lappend row [format %.2f [dict get $by_length $length [list $vdd $code]]]
                }
            }
            lappend rows $row
        }
    }
    sensitivity::rst_table "Loop frequency in MHz, $variant." \
        {Corner Length "1.08 V S0" "1.08 V S7" "1.32 V S0" "1.32 V S7"} $rows
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc loop_s::main {arguments} {
    variable jobs
    variable lengths
    variable codes
    variable supplies
    set command [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    if {[lindex $arguments 0] eq "-jobs"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "-jobs takes a whole number of 1 or more"
        }
    }
    lassign $arguments variant
    if {[llength $arguments] < 1} {
        error "usage: tclsh bench/loop/loop_sensitivity.tcl run ?-jobs N? variant ?corner ...? | report variant"
    }
    sensitivity::variant $variant
    switch -- $command {
        run {
            set corners [lrange $arguments 1 end]
            if {![llength $corners]} {
                set corners [dict keys $sensitivity::own_supply]
            }
            set dirs {}
            foreach corner $corners {
                sensitivity::corner $corner
                path_s $corner
                foreach length $lengths {
                    foreach code [lreverse $codes] {
                        foreach vdd $supplies {
                            lappend dirs [write_run $variant $corner $vdd $length $code]
                        }
                    }
                }
            }
            set failures [run_all $dirs]
            if {$failures} {
                error "$failures of [llength $dirs] runs failed"
            }
        }
        report {
            report $variant
        }
        default {
            error "usage: tclsh bench/loop/loop_sensitivity.tcl run ?-jobs N? variant ?corner ...? | report variant"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop_s::main $::argv} message]} {
        puts stderr "loop_sensitivity: $message"
        exit 1
    }
}

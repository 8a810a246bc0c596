# ------------------------------------------------------------------------------
# estimate.tcl  Hand estimate of the period jitter
# ------------------------------------------------------------------------------
# tclsh bench/jitter/estimate.tcl -measured PS [-netlist FILE] [-dir FOLDER]
#
# Each stage's delay noise is its band noise at the trip point (the source
# table) over its output slope where it crosses its trip voltage in the
# running loop, for the rising and the falling edge. One period passes every
# loop stage twice, so the period variance is the sum of both edges' delay
# variances over the loop. The slopes come from a run without noise.

source [file join [file dirname [file normalize [info script]]] jitter.tcl]

namespace eval estimate {
    variable ratio_limit 1.5
    variable edge        3
}

# Period RMS in s from the stages (net kind), the band noise of each kind
# (V) and the rising and falling slopes of each net (V/s)
proc estimate::period_rms {stages volts slopes} {
    set sum 0.0
    foreach {net kind} $stages {
        if {![dict exists $slopes $net]} {
            error "no slopes for net $net"
        }
        foreach slope [dict get $slopes $net] {
            if {![model::number $slope] || $slope == 0} {
                error "slope of net $net cannot be used: '$slope'"
            }
            set sum [expr {$sum + ([dict get $volts $kind] / $slope) ** 2}]
        }
    }
    return [expr {sqrt($sum)}]
}

# Ratio of the simulated RMS to the estimate; outside 1/limit to limit fails
proc estimate::compare {measured estimated limit} {
    foreach {name value} [list measured $measured estimate $estimated] {
        if {![model::positive $value]} {
            error "$name period RMS must be a positive number, not '$value'"
        }
    }
    set ratio [expr {$measured / $estimated}]
    if {$ratio > $limit || $ratio < 1.0 / $limit} {
        error [format "the simulated jitter is %.3f times the estimate, outside a factor of %g" $ratio $limit]
    }
    return $ratio
}

proc estimate::main {arguments} {
    variable ratio_limit
    variable edge
    set measured [dict create measured ""]
    set rest {}
    foreach {option value} $arguments {
        if {$option eq "-measured"} {
            dict set measured measured $value
        } else {
            lappend rest $option $value
        }
    }
    set settings [jitter::settings [concat {-corner tt -vdd 1.2 -temp 27 -periods 2 -scale 0} $rest]]
    if {[dict get $settings dir] eq [file join $::jitter::root build jitter run]} {
        dict set settings dir [file join $::jitter::root build jitter estimate]
    }
    set table [sizing::read_table [dict get $settings table]]
    set stages [loop::nets $::jitter::length $::jitter::sensitivity]

    set extra {}
    set names {}
    foreach {net kind} $stages {
        set trip [dict get $table trip_volts $kind]
        lappend extra "let slope_$net = deriv(v($net))"
        foreach {way sense} {rise rise fall fall} {
            lappend extra "meas tran slope_${net}_$way find slope_$net when v($net)=$trip $sense=$edge"
            lappend names slope_${net}_$way
        }
    }
    set dir [file normalize [dict get $settings dir]]
    file mkdir $dir
    set body [file join $dir body.spice]
    loop::write_body [loop::body [dict get $settings netlist]] $body
    set text [spice::simulate $dir estimate [jitter::deck $settings $body $table $extra]]
    set values [spice::measures $text $names]
    spice::require $values $names "the slope run"

    set slopes [dict create]
    foreach {net kind} $stages {
        dict set slopes $net [list [dict get $values slope_${net}_rise] [dict get $values slope_${net}_fall]]
        puts [format "%-4s %-9s band noise %.4g V, slopes %+.4g and %+.4g V/ns, delay noise %.4g and %.4g ps" \
            $net $kind [dict get $table noise_volts $kind] \
            [expr {1e-9 * [dict get $values slope_${net}_rise]}] [expr {1e-9 * [dict get $values slope_${net}_fall]}] \
            [expr {1e12 * [dict get $table noise_volts $kind] / abs([dict get $values slope_${net}_rise])}] \
            [expr {1e12 * [dict get $table noise_volts $kind] / abs([dict get $values slope_${net}_fall])}]]
    }
    set estimated [expr {1e12 * [period_rms $stages [dict get $table noise_volts] $slopes]}]
    puts [format "estimate_ps = %.4f" $estimated]
    set value [dict get $measured measured]
    if {$value ne ""} {
        set ratio [compare $value $estimated $ratio_limit]
        puts [format "simulated %.4f ps against the estimate %.4f ps: ratio %.3f" $value $estimated $ratio]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {estimate::main $::argv} message]} {
        puts stderr "estimate: $message"
        exit 1
    }
}

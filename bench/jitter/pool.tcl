# ------------------------------------------------------------------------------
# pool.tcl  Period jitter pooled over several runs
# ------------------------------------------------------------------------------
# tclsh bench/jitter/pool.tcl [-periods N] [-settle N] [-vdd V] LOG...
#
# Each log is one jitter run at its own seed with N periods after its
# settling periods; the periods of all runs are taken as one sample.

source [file join [file dirname [file normalize [info script]]] jitter.tcl]

namespace eval pool {}

proc pool::main {arguments} {
    set options [dict create periods 50 settle 2 vdd 1.2]
    set logs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] eq "-"} {
            set arguments [lassign $arguments value]
            dict set options [string range $word 1 end] $value
        } else {
            lappend logs $word
        }
    }
    if {[llength $logs] < 2} {
        error "pooling needs two run logs or more, not [llength $logs]"
    }
    set settings [jitter::settings [list -corner tt -temp 27 -vdd [dict get $options vdd] \
        -periods [dict get $options periods] -settle [dict get $options settle]]]

    set periods {}
    foreach log $logs {
        if {![file isfile $log]} {
            error "run log not found: $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set times [lindex [jitter::times $text $settings] 0]
        set found [jitter::statistics $times [dict get $settings periods]]
        puts [format "%s: %d periods, RMS %.4f ps, mean %.5f ns" $log [dict get $found periods] \
            [expr {1e12 * [dict get $found rms]}] [expr {1e9 * [dict get $found mean]}]]
        lappend periods {*}[jitter::periods $times]
    }
    set found [jitter::spread $periods [expr {[llength $logs] * [dict get $settings periods]}]]
    jitter::figures $found
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pool::main $::argv} message]} {
        puts stderr "pool: $message"
        exit 1
    }
}

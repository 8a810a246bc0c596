# ------------------------------------------------------------------------------
# fault_span.tcl  Span under the undersized tri-state fault, against clean
# ------------------------------------------------------------------------------
# tclsh bench/tro/fault_span.tcl [-clean DIR] [-fault DIR] [-limits FILE] [-log NAME]
#
# Reads the span bench's log of every corner from the clean sign-off run and
# from the undersized_tristate fault's own run, which signoff keeps in the
# build folder, and prints both spans with the row's bound. It reports; the
# catch itself is signoff's verdict.

namespace eval faultspan {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable corners {tt ss ff sf fs}
    variable names {span0 span7 span}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
proc faultspan::read_text {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lower bound of the span row in a limits file
proc faultspan::span_min {path} {
    set text [read_text $path "limits file"]
    set found {}
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        if {[regexp -line {^\s*name\s*=\s*"span"\s*$} $block]} {
            if {![regexp -line {^\s*min\s*=\s*([-+0-9.eE]+)\s*$} $block -> value]
                || ![string is double -strict $value]} {
                error "limits file $path: the span row has no min"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "limits file $path has [llength $found] span rows, not one"
    }
    return [lindex $found 0]
}

# span0, span7 and span of one span bench log
proc faultspan::spans {path} {
    variable names
    set text [read_text $path "span log"]
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(span[07]?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "span log $path prints $name twice"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "span log $path: $name is '$value', not a positive number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "span log $path has no $name"
        }
    }
    if {abs([dict get $values span] - min([dict get $values span0], [dict get $values span7])) > 1e-9} {
        error "span log $path: span is not the smaller of span0 and span7"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# Spans of every corner under DIR as a dict by corner, from the log NAME in
# each corner's folder
proc faultspan::runs {dir {name run.log}} {
    variable corners
    set runs [dict create]
    foreach corner $corners {
        dict set runs $corner [spans [file join $dir $corner $name]]
    }
    return $runs
}

# Least faulty span and its corner, and the corners where it is not below
# the bound
proc faultspan::judge {fault bound} {
    set least ""
    set where ""
    set missed {}
    dict for {corner values} $fault {
        set span [dict get $values span]
        if {$least eq "" || $span < $least} {
            set least $span
            set where $corner
        }
        if {$span >= $bound} {
            lappend missed $corner
        }
    }
    return [dict create least $least corner $where missed $missed]
}

proc faultspan::report {clean fault bound} {
    puts "undersized_tristate: span of the extracted TRO, clean and with the fault (row: at least $bound)"
    puts [format "%-6s %10s %10s %10s %10s %10s" corner clean_s0 clean_s7 fault_s0 fault_s7 below_pct]
    dict for {corner values} $fault {
        set below [expr {100.0 * ($bound - [dict get $values span]) / $bound}]
        puts [format "%-6s %10.4f %10.4f %10.4f %10.4f %10.2f" $corner \
            [dict get $clean $corner span0] [dict get $clean $corner span7] \
            [dict get $values span0] [dict get $values span7] $below]
    }
    set found [judge $fault $bound]
    puts [format "least faulty span %.4f at %s" [dict get $found least] [dict get $found corner]]
    if {[llength [dict get $found missed]]} {
        puts "not below the row at [join [dict get $found missed] {, }]"
    } else {
        puts "below the row at every corner"
    }
    return $found
}

proc faultspan::main {arguments} {
    variable root
    set build [file join $root build signoff tro]
    set settings [options::parse $arguments [dict create \
        clean [file join $build spec span] \
        fault [file join $build faults undersized_tristate run spec span] \
        limits [file join $root signoff tro.limits.toml] log run.log]]
    set bound [span_min [dict get $settings limits]]
    set log [dict get $settings log]
    report [runs [dict get $settings clean] $log] [runs [dict get $settings fault] $log] $bound
}

source [file join $faultspan::root bench options.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {faultspan::main $::argv} message]} {
        puts stderr "fault_span: $message"
        exit 1
    }
}

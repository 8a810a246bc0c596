# ------------------------------------------------------------------------------
# sweep.tcl  TRO codes over conditions at the accurate step, with a cache
# ------------------------------------------------------------------------------
# tclsh bench/tro/sweep.tcl -codes {L S ...} [-processes P...] [-supplies V...]
#     [-temps T...] [-jobs N] [-netlist FILE] [-out FILE]
#
# Runs frequency.tcl for every code at every condition, each run in its own
# tclsh and folder under build/tro, at most -jobs at once (default 2), and
# writes one CSV line a run. A run whose folder holds a result for the same
# deck and the same netlist is not run again, so a stopped sweep resumes.
# Any failed run fails the sweep, after the runs already started end. The
# wall_s column is each run's wall time, which is its core time when no more
# runs than cores run at once.

foreach part {frequency.tcl ../digest.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval sweep {
    variable supplies  {1.08 1.14 1.20 1.26 1.32}
    variable temps     {-40 27 125}
    variable processes $::trofreq::processes
    variable netlist_sums [dict create]
    variable columns {process vdd_v temp_c length sensitivity f_tro_mhz period_ns
                      probe_period_ns cap_ps retries simulated_ns wall_s cached}
}

proc sweep::options {arguments} {
    variable supplies
    variable temps
    variable processes
    set options [dict create codes {} processes $processes supplies $supplies temps $temps \
        jobs 2 netlist "" out ""]
    set options [options::parse $arguments $options]
    set codes [dict get $options codes]
    if {![llength $codes] || [llength $codes] % 2} {
        error "-codes needs pairs of Length and Sensitivity, not '$codes'"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, not '$jobs'"
    }
    if {[dict get $options netlist] eq ""} {
        dict set options netlist [file join $::trofreq::root build signoff tro netlists tro.spice]
    }
    return $options
}

# Settings of every run, in order
proc sweep::runs {options} {
    set runs {}
    foreach process [dict get $options processes] {
        foreach temp [dict get $options temps] {
            foreach vdd [dict get $options supplies] {
                foreach {length sensitivity} [dict get $options codes] {
                    lappend runs [trofreq::settings [list -process $process -vdd $vdd -temp $temp \
                        -length $length -sensitivity $sensitivity -netlist [dict get $options netlist]]]
                }
            }
        }
    }
    return $runs
}

proc sweep::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Key of a run: its deck and the checksum of its netlist
proc sweep::key {settings} {
    variable netlist_sums
    set netlist [dict get $settings netlist]
    if {![dict exists $netlist_sums $netlist]} {
        dict set netlist_sums $netlist [digest::file $netlist]
    }
    return [digest::text "[trofreq::deck $settings]\n[dict get $netlist_sums $netlist]"]
}

# Cached figures of a run, or an empty dict
proc sweep::cached {settings key} {
    set file [file join [dict get $settings dir] result.txt]
    if {![file isfile $file]} {
        return {}
    }
    set lines [split [string trim [read_file $file]] \n]
    if {[lindex $lines 0] ne "key $key"} {
        return {}
    }
    return [spice::figures [join [lrange $lines 1 end] \n]]
}

proc sweep::main {arguments} {
    variable columns
    set options [options $arguments]
    set script [file join $::trofreq::home frequency.tcl]

    # Runs with a result for the same key are not run again
    set rows {}
    set queue {}
    foreach settings [runs $options] {
        set key [key $settings]
        set found [cached $settings $key]
        if {[dict size $found]} {
            lappend rows [list $settings $found 1]
        } else {
            lappend queue [list $settings $key]
        }
    }
    set commands {}
    foreach job $queue {
        set command [list [info nameofexecutable] $script]
        foreach name {process vdd temp length sensitivity netlist dir div} {
            lappend command -$name [dict get [lindex $job 0] $name]
        }
        lappend commands $command
    }
    variable stored [dict create]
    set failures {}
    set results [spice::run_jobs $commands [dict get $options jobs] [list sweep::store $queue]]
    foreach job $queue result $results {
        set settings [lindex $job 0]
        if {[dict get $result status] eq "not run"} {
            continue
        }
        if {[dict get $result status]} {
            lappend failures "[trofreq::run_name $settings]: [string trim [dict get $result output]]"
            continue
        }
        lappend rows [list $settings [dict get $stored [trofreq::run_name $settings]] 0]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    set netlist [dict get $options netlist]
    set lines [list "# TRO frequencies at the accurate step, generated by the command below; do not edit" \
        "# command tclsh bench/tro/sweep.tcl [join [lmap word $arguments {expr {[llength $word] > 1 ? "\"$word\"" : $word}}]]" \
        "# sha256 [dict get $sweep::netlist_sums $netlist] netlist" [join $columns ,]]
    foreach row [lsort -command sweep::order $rows] {
        lassign $row settings found cached
        lappend lines [join [list [dict get $settings process] [dict get $settings vdd] \
            [dict get $settings temp] [dict get $settings length] [dict get $settings sensitivity] \
            [format %.4f [dict get $found f_tro_mhz]] [format %.5f [dict get $found period_ns]] \
            [format %.5f [dict get $found probe_period_ns]] [format %.3f [dict get $found cap_ps]] \
            [dict get $found retries] [format %.2f [dict get $found simulated_ns]] \
            [format %.1f [dict get $found wall_s]] $cached] ,]
    }
    set text [join $lines \n]\n
    if {[dict get $options out] ne ""} {
        set channel [open [dict get $options out] w]
        puts -nonewline $channel $text
        close $channel
    }
    puts -nonewline $text
}

proc sweep::order {a b} {
    set sa [lindex $a 0]
    set sb [lindex $b 0]
    foreach name {process temp vdd length sensitivity} {
        set x [dict get $sa $name]
        set y [dict get $sb $name]
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {$x != $y} {
                return [expr {$x < $y ? -1 : 1}]
            }
        } elseif {$x ne $y} {
            return [string compare $x $y]
        }
    }
    return 0
}

# Keeps the figures of a run as it ends, in its folder with the run's key
# and wall time
proc sweep::store {queue index result} {
    variable stored
    if {[dict get $result status]} {
        return
    }
    lassign [lindex $queue $index] settings key
    set text [dict get $result output]
    set found [spice::figures $text]
    foreach figure {f_tro_mhz period_ns probe_period_ns cap_ps retries simulated_ns} {
        if {![dict exists $found $figure]} {
            error "figure $figure missing from the output"
        }
    }
    dict set found wall_s [dict get $result wall_s]
    set file [open [file join [dict get $settings dir] result.txt] w]
    puts $file "key $key"
    dict for {figure value} $found {
        puts $file "$figure = $value"
    }
    close $file
    dict set stored [trofreq::run_name $settings] $found
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $::argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}

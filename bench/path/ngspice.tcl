# ------------------------------------------------------------------------------
# ngspice.tcl  Kit files, ngspice runs and log parsing for the Tcl benches
# ------------------------------------------------------------------------------
# Used by the critical path (bench/path) and the TRO frequency at the
# accurate step (bench/tro). Every run has its own folder with a .spiceinit
# that loads the kit's OSDI models and sets one thread, so nothing in HOME is
# read.

namespace eval spice {
    variable osdi {psp103 psp103_nqs r3_cmc mosvar}
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------
proc spice::kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

proc spice::corner_library {} {
    return [kit_path libs.tech ngspice models cornerMOSlv.lib]
}

proc spice::osdi_files {} {
    variable osdi
    return [lmap model $osdi {kit_path libs.tech ngspice osdi $model.osdi}]
}

# The default sparse solver rejects the small pivots of the ss models at
# -40 C: it reorders the matrix at every iteration, which made a TRO run 30
# times slower, and the path's operating point failed with NaN node voltages.
# KLU solves both, and gave the same figures to seven digits as the default
# solver where both run (Nonaring critical-path replica, section 6).
proc spice::solver_lines {} {
    return [list ".option klu"]
}

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# Process, corner name, supply and temperature of a bench's settings, from
# the variables that signoff sets or the options
proc spice::check_condition {settings processes} {
    if {[dict get $settings process] eq ""} {
        dict set settings process [dict get $settings corner]
    }
    if {[dict get $settings process] ni $processes} {
        error "process must be one of $processes, not '[dict get $settings process]' (SIGNOFF_PROCESS or -process)"
    }
    if {[dict get $settings corner] eq ""} {
        dict set settings corner [dict get $settings process]
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "$key must be a number, not '[dict get $settings $key]' (SIGNOFF_[string toupper $key] or -$key)"
        }
    }
    return $settings
}

# Model lines of one condition, or the header that signoff writes for it
proc spice::model_lines {settings} {
    set header [dict get $settings header]
    if {$header ne ""} {
        if {![file isfile $header]} {
            error "SIGNOFF_HEADER file not found: $header"
        }
        return [list ".include \"[file normalize $header]\""]
    }
    return [list \
        ".lib [corner_library] mos_[dict get $settings process]" \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]"]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc spice::spiceinit {dir} {
    set lines [list "set num_threads=1"]
    foreach file [osdi_files] {
        lappend lines "osdi '$file'"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Lines of an ngspice log that void its results; failed measures are read
# apart. KLU finds the PSP noise nodes singular in the first Newton pass of
# an operating point, and ngspice then solves it by gmin stepping, so a
# singular matrix followed by a completed gmin or source stepping stands.
proc spice::log_errors {text} {
    set found {}
    set singular {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure} $line]} {
            continue
        }
        if {[regexp {singular matrix} $line]} {
            lappend singular [string trim $line]
            continue
        }
        if {[regexp -nocase {(gmin|source) stepping completed} $line]} {
            set singular {}
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters|could not find a valid modelname} $line]} {
            lappend found [string trim $line]
        }
    }
    return [concat $found $singular]
}

# Writes a deck as DIR/NAME.sp, runs it there and keeps its log as
# DIR/NAME.log; returns the log text. An exit status other than 0 or an
# error line in the log is an error.
proc spice::simulate {dir name deck} {
    file mkdir $dir
    spiceinit $dir
    set file [file join $dir $name.sp]
    set channel [open $file w]
    puts -nonewline $channel $deck
    close $channel

    set saved [pwd]
    set had [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had} {
        set old $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
    cd $dir
    try {
        set status [catch {exec ngspice -b $name.sp 2>@1} output options]
    } finally {
        cd $saved
        if {$had} {
            set ::env(SPICE_USERINIT_DIR) $old
        } else {
            unset ::env(SPICE_USERINIT_DIR)
        }
    }
    set log [file join $dir $name.log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    set errors [log_errors $output]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not run on $file: [lindex [split $output \n] 0]"
        }
        set cause [expr {[llength $errors] ? ": [lindex $errors 0]" : ""}]
        error "ngspice failed with exit status [lindex $code 2] on $file$cause (log $log)"
    }
    if {[llength $errors]} {
        error "ngspice reported an error on $file: [lindex $errors 0] (log $log)"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
# Values of the named measures as a dict; a measure that ngspice reports as
# failed maps to "failed". A missing, repeated or unreadable line is an error.
proc spice::measures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*meas\w*\s+\w+\s+(\w+)\s.*\mfailed!?\s*$} $line - name]} {
            set name [string tolower $name]
            if {$name in $names} {
                dict set found $name failed
            }
            continue
        }
        if {![regexp {^\s*(\w+)\s*=} $line - name] || [string tolower $name] ni $names} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            error "measure $name printed twice by ngspice: '[string trim $line]'"
        }

        # A message on stderr can land inside a printed number, so the whole
        # line must have the form of a measure result.
        set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        set form "^\\s*\\w+\\s*=\\s*($number)(?:\\s+targ=\\s*$number\\s+trig=\\s*$number)?\\s*\$"
        if {![regexp $form $line - value]} {
            error "cannot parse ngspice line '[string trim $line]'"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure $name missing from the ngspice log"
        }
    }
    return $found
}

proc spice::require {values names what} {
    foreach name $names {
        if {[dict get $values $name] eq "failed"} {
            error "measure $name did not trigger in $what"
        }
    }
}

# Figures printed as "name = number" by a Tcl bench
proc spice::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value]} {
                error "cannot parse figure line '[string trim $line]'"
            }
            dict set found $name $value
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------
# Runs each command (a list) as its own process, at most JOBS at once, and
# returns for each, in order, a dict of status (0 on success, 1 on failure,
# "not run" when an earlier failure stopped the queue), output and wall_s.
# Once a command fails no other starts; those running are let finish. DONE,
# when given, is called with the index and result of each as it ends, so a
# caller can keep what finished before a stop.
namespace eval spice::jobs {
    variable active 0
    variable results {}
    variable failed 0
    variable done ""
}

proc spice::run_jobs {commands jobs {done ""}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive integer, not '$jobs'"
    }
    set jobs::active 0
    set jobs::failed 0
    set jobs::done $done
    set jobs::results [lrepeat [llength $commands] [dict create status "not run" output "" wall_s 0]]

    set index 0
    while {$index < [llength $commands] || $jobs::active} {
        while {$jobs::active < $jobs && $index < [llength $commands] && !$jobs::failed} {
            set channel [open |[concat [lindex $commands $index] {2>@1}] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice::jobs::collect $channel $index [clock milliseconds]]
            incr jobs::active
            incr index
        }
        if {$jobs::failed && !$jobs::active} {
            break
        }
        vwait spice::jobs::active
    }
    return $jobs::results
}

proc spice::jobs::collect {channel index begun} {
    variable active
    variable results
    variable failed
    variable outputs
    variable done

    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output $outputs($channel)
    unset outputs($channel)
    if {$status} {
        set failed 1
    }
    lset results $index [dict create status $status output $output \
        wall_s [expr {([clock milliseconds] - $begun) / 1000.0}]]
    if {$done ne ""} {
        if {[catch {{*}$done $index [lindex $results $index]} message]} {
            set result [lindex $results $index]
            dict set result status 1
            dict append result output "\n$message"
            lset results $index $result
            set failed 1
        }
    }
    incr active -1
}

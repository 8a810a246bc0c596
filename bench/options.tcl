# ------------------------------------------------------------------------------
# options.tcl  Options, setting files and revision of bench scripts
# ------------------------------------------------------------------------------

namespace eval options {}

# Every key of settings is an option that takes one value; the values given
# replace the settings' own
proc options::parse {arguments settings} {
    set names [lmap key [dict keys $settings] {string cat - $key}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni $names} {
            error "unknown option $option (use [listing $names])"
        }
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set settings [string range $option 1 end] $value
    }
    return $settings
}

proc options::listing {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] or [lindex $names end]"
}

# Values of NAMES as a Tcl file at PATH sets them, read in a safe
# interpreter; WHAT names the file in errors
proc options::read_variables {path what names} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "$what $path cannot be read: $message"
        }
        set values [dict create]
        foreach name $names {
            if {![$reader eval [list info exists $name]]} {
                error "$what $path sets no $name"
            }
            dict set values $name [$reader eval [list set $name]]
        }
    } finally {
        interp delete $reader
    }
    return $values
}

# Revision of the work tree at ROOT, for the header of a generated file
proc options::revision {root} {
    if {[catch {exec git -C $root describe --always --dirty --abbrev=12} found]} {
        return "unknown (git describe failed)"
    }
    return $found
}

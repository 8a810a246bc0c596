# ------------------------------------------------------------------------------
# options.tcl  Command-line options of the bench scripts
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

# ------------------------------------------------------------------------------
# digest.tcl  SHA-256 of a text or a file, by coreutils' sha256sum
# ------------------------------------------------------------------------------
# The path table's header and the TRO sweep's cache keys and header use
# these, so no Tcl package beyond Tcl itself is needed.

namespace eval digest {}

proc digest::text {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc digest::file {path} {
    if {![::file isfile $path]} {
        error "input file not found: $path"
    }
    return [lindex [exec sha256sum $path] 0]
}

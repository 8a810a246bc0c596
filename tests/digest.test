# ------------------------------------------------------------------------------
# digest.test  SHA-256 of a text and of a file
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench digest.tcl]
set scratch [file join $root build tests digest]
file mkdir $scratch

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The digest of "abc" given in FIPS 180-2, appendix B.1
test digest-text {a text of three characters gives the standard's digest} -body {
    digest::text abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test digest-text-no-newline {the text is hashed as given, with no newline added} -body {
    expr {[digest::text abc] eq [digest::text "abc\n"]}
} -result 0

test digest-file {a file holding the same bytes gives the same digest} -body {
    set path [file join $::scratch abc.txt]
    set channel [open $path w]
    puts -nonewline $channel abc
    close $channel
    expr {[digest::file $path] eq [digest::text abc]}
} -result 1

test digest-file-missing {a file that is not there fails} -body {
    failure {digest::file [file join $::scratch none.txt]}
} -match glob -result {input file not found: */none.txt}

cleanupTests

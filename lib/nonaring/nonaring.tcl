# ------------------------------------------------------------------------------
# nonaring.tcl  Generator package loader
# ------------------------------------------------------------------------------
namespace eval nonaring {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules draw mos tap cells pair logic ring tro} {
    source [file join $nonaring::home $part.tcl]
}

package provide nonaring 0.1

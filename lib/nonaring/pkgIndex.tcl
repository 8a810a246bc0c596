# ------------------------------------------------------------------------------
# pkgIndex.tcl  Package index for nonaring
# ------------------------------------------------------------------------------
package ifneeded nonaring 0.1 [list source [file join $dir nonaring.tcl]]

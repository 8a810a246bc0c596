# ------------------------------------------------------------------------------
# startup_nand.tcl  Start-up NAND layout
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

load startup_nand -silent
set cell [nonaring::startup_nand -wn 0.5 -wp 1.0 -l 0.13]
nonaring::label_pins $cell {A B Y VDD VSS}
nonaring::write_cell startup_nand build/gds


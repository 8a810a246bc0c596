# ------------------------------------------------------------------------------
# guarded.tcl  Guarded delay cell and tri-state row layouts
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

load guarded_delay_cell -silent
set cell [nonaring::guarded_delay_cell]
nonaring::label_pins $cell {D0 D1 Y EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD VSS}
nonaring::write_cell guarded_delay_cell build/gds

load tristate_row -silent
set cell [nonaring::tristate_row]
set order {}
foreach index {1 2 3 4} {
    lappend order A$index EN$index ENB$index Y$index
}
nonaring::label_pins $cell [concat $order VDD VSS]
nonaring::write_cell tristate_row build/gds

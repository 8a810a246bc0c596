# ------------------------------------------------------------------------------
# delay_cell.tcl  Sensitive tri-state and delay cell layouts
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

load tristate_sensitive -silent
set cell [nonaring::tristate_inverter {*}[concat {*}[lmap {key value} [nonaring::sensitive_variant] {list -$key $value}]]]
nonaring::label_pins $cell {A EN ENB Y VDD VSS}
nonaring::write_cell tristate_sensitive build/gds

load delay_cell -silent
set cell [nonaring::delay_cell]
nonaring::label_pins $cell {D0 D1 Y EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD VSS}
nonaring::write_cell delay_cell build/gds

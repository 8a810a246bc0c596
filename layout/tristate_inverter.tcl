# ------------------------------------------------------------------------------
# tristate_inverter.tcl  Tri-state inverter layouts, nominal and two-finger
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

foreach {name fingers} {tristate_inverter 1 tristate_inverter_x2 2} {
    load $name -silent
    set cell [nonaring::tristate_inverter -wn 0.5 -wp 1.0 -l 0.13 -fingers $fingers]
    nonaring::label_pins $cell {A EN ENB Y VDD VSS}
    nonaring::write_cell $name build/gds
}


# ------------------------------------------------------------------------------
# delay_pair.tcl  Decode gates and delay pair layouts
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

set sizes [concat {*}[lmap {key value} [nonaring::decode_sizes] {list -$key $value}]]

load decode_inverter -silent
set cell [nonaring::inverter {*}$sizes]
nonaring::label_pins $cell {A Y VDD VSS}
nonaring::write_cell decode_inverter build/gds

load decode_nand -silent
set cell [nonaring::startup_nand {*}$sizes]
nonaring::label_pins $cell {A B Y VDD VSS}
nonaring::write_cell decode_nand build/gds

load delay_pair -silent
set cell [nonaring::delay_pair]
nonaring::label_pins $cell {FIN FOUT RIN ROUT ACT TURN SENS VDD VSS}
nonaring::write_cell delay_pair build/gds

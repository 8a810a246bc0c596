# ------------------------------------------------------------------------------
# logic.tcl  Length decoder, Sensitivity decoder and output buffer layouts
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

load length_decoder -silent
set cell [nonaring::length_decoder]
nonaring::label_pins $cell [nonaring::length_decoder_ports]
nonaring::write_cell length_decoder build/gds

load sensitivity_decoder -silent
set cell [nonaring::sensitivity_decoder]
nonaring::label_pins $cell [nonaring::sensitivity_decoder_ports]
nonaring::write_cell sensitivity_decoder build/gds

load output_buffer -silent
set cell [nonaring::output_buffer]
nonaring::label_pins $cell {A Y VDD VSS}
nonaring::write_cell output_buffer build/gds

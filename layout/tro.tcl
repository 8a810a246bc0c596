# ------------------------------------------------------------------------------
# tro.tcl  Telescopic tunable replica oscillator layout
# ------------------------------------------------------------------------------
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

# The instances are read from the build folder, where an old TRO would be
# found first
file delete -force build/gds/tro.mag
addpath build/gds
set cell [nonaring::tro]
nonaring::label_pins $cell {EN LEN0 LEN1 LEN2 SEN0 SEN1 SEN2 CLK VDD VSS}
nonaring::write_cell tro build/gds

* ------------------------------------------------------------------------------
* delay_cell.spice  Inverting 2:1 multiplexer of four tri-states
* ------------------------------------------------------------------------------
.subckt delay_cell D0 D1 Y EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD VSS
x0n D0 EN0N ENB0N Y VDD VSS tristate_inverter
x0s D0 EN0S ENB0S Y VDD VSS tristate_sensitive
x1n D1 EN1N ENB1N Y VDD VSS tristate_inverter
x1s D1 EN1S ENB1S Y VDD VSS tristate_sensitive
.ends

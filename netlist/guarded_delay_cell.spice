* ------------------------------------------------------------------------------
* guarded_delay_cell.spice  Delay cell inside its p+ and n+ guard rings
* ------------------------------------------------------------------------------
* The rings are tap on VSS and VDD and add no device.
.subckt guarded_delay_cell D0 D1 Y EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD VSS
x0 D0 D1 Y EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD VSS delay_cell
.ends

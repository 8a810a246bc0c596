* Stand-in for the extracted TRO netlist, a hand-written test case
.subckt tro en clk vdd vss
.ends

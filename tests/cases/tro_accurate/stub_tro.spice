* Stand-in for the extracted TRO netlist; the deck tests only name it
.subckt tro en len0 len1 len2 sen0 sen1 sen2 clk vdd vss
.ends

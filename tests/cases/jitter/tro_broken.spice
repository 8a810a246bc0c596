* Test TRO netlist that ngspice refuses: it instantiates a subcircuit that
* no file defines
.subckt tro en len0 len1 len2 sen0 sen1 sen2 clk vdd vss
x1 clk en vdd vss nosuchcell
.ends

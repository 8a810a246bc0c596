* Test TRO netlist: two inverters in a loop behind a NAND, not a real TRO
.subckt other a y vdd vss
x1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt tro EN LEN0 LEN1 LEN2
+ SEN0 SEN1 SEN2 CLK VDD VSS
X0 f0 EN VDD VDD sg13_lv_pmos w=1u
+ l=0.13u
* a comment inside the cell
X1 f0 r1 VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 f0 VSS 1e-15

* Test TRO netlist: two inverters in a loop behind a NAND, not a real TRO
.subckt other a y vdd vss
x1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other

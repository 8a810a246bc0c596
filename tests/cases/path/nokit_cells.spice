* Made-up cells for the netlist reader
.subckt nokit_inv Y A
+ VDD VSS
mn Y A VSS VSS nmos w=1u l=1u
mp Y A VDD VDD pmos w=2u l=1u
.ends
.SUBCKT nokit_buf X A VDD VSS drive=1
xa mid A VDD VSS nokit_inv
xb X mid VDD VSS nokit_inv
.ENDS

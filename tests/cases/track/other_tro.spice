* tro, extracted by Magic
.subckt tro EN LEN0 LEN1 LEN2 SEN0 SEN1 SEN2 CLK VDD VSS
X0 CLK EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

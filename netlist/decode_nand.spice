* ------------------------------------------------------------------------------
* decode_nand.spice  Low-leakage two-input NAND for the enable decode
* ------------------------------------------------------------------------------
.subckt decode_nand A B Y VDD VSS
xmn1 Y    A nmid VSS sg13_lv_nmos w=0.15u l=0.13u
xmn2 nmid B VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
xmp1 Y    A VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
xmp2 Y    B VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
.ends

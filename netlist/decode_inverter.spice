* ------------------------------------------------------------------------------
* decode_inverter.spice  Low-leakage inverter for the enable decode
* ------------------------------------------------------------------------------
.subckt decode_inverter A Y VDD VSS
xmn1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends

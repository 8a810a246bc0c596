* ------------------------------------------------------------------------------
* tristate_inverter.spice  Tri-state inverter, nominal size
* ------------------------------------------------------------------------------
.subckt tristate_inverter A EN ENB Y VDD VSS
xmn1 nmid A   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2 Y    EN  nmid VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 pmid A   VDD  VDD sg13_lv_pmos w=1.0u l=0.13u
xmp2 Y    ENB pmid VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

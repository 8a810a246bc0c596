* ------------------------------------------------------------------------------
* tristate_sensitive.spice  Supply-sensitive tri-state inverter
* ------------------------------------------------------------------------------
.subckt tristate_sensitive A EN ENB Y VDD VSS
xmn1 nmid A   VSS  VSS sg13_lv_nmos w=0.28u l=0.13u
xmn2 Y    EN  nmid VSS sg13_lv_nmos w=0.28u l=0.13u
xmp1 pmid A   VDD  VDD sg13_lv_pmos w=0.56u l=0.13u
xmp2 Y    ENB pmid VDD sg13_lv_pmos w=0.56u l=0.13u
.ends

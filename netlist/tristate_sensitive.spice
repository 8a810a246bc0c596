* ------------------------------------------------------------------------------
* tristate_sensitive.spice  Supply-sensitive tri-state inverter
* ------------------------------------------------------------------------------
.subckt tristate_sensitive A EN ENB Y VDD VSS
xmn1 nmid1 A   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2 nmid2 A   nmid1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmn3 Y     EN  nmid2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 pmid1 A   VDD   VDD sg13_lv_pmos w=1.0u l=0.13u
xmp2 pmid2 A   pmid1 VDD sg13_lv_pmos w=1.0u l=0.13u
xmp3 Y     ENB pmid2 VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

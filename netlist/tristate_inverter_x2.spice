* ------------------------------------------------------------------------------
* tristate_inverter_x2.spice  Tri-state inverter, two fingers
* ------------------------------------------------------------------------------
.subckt tristate_inverter_x2 A EN ENB Y VDD VSS
* finger 1
xmn1 nmid1 A   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2 Y     EN  nmid1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 pmid1 A   VDD   VDD sg13_lv_pmos w=1.0u l=0.13u
xmp2 Y     ENB pmid1 VDD sg13_lv_pmos w=1.0u l=0.13u

* finger 2
xmn3 nmid2 A   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
xmn4 Y     EN  nmid2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmp3 pmid2 A   VDD   VDD sg13_lv_pmos w=1.0u l=0.13u
xmp4 Y     ENB pmid2 VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

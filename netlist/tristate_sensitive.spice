* ------------------------------------------------------------------------------
* tristate_sensitive.spice  Supply-sensitive tri-state inverter
* ------------------------------------------------------------------------------
* The nominal tri-state with its input devices lengthened to 0.41 um; the
* enable devices stay at 0.13 um (long_l041 of the sensitivity study)
.subckt tristate_sensitive A EN ENB Y VDD VSS
xmn1 nmid A   VSS  VSS sg13_lv_nmos w=0.5u l=0.41u
xmn2 Y    EN  nmid VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 pmid A   VDD  VDD sg13_lv_pmos w=1.0u l=0.41u
xmp2 Y    ENB pmid VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

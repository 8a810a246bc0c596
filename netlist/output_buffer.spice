* ------------------------------------------------------------------------------
* output_buffer.spice  Two-stage inverter buffer from the NAND output to CLK
* ------------------------------------------------------------------------------
* Stage 1 is two fingers of 0.5/1.0 um, whose input stays below a delay-cell
* D0 input; stage 2 is six such fingers, sized for the 30 fF load. Fingers
* are repeated devices.
.subckt output_buffer A Y VDD VSS
xmn1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 mid A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp2 mid A VDD VDD sg13_lv_pmos w=1.0u l=0.13u

xmn3 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn4 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn5 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn6 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn7 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn8 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp3 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp4 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp5 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp6 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp7 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmp8 Y mid VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

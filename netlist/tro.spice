* ------------------------------------------------------------------------------
* tro.spice  Telescopic tunable replica oscillator
* ------------------------------------------------------------------------------
* Start-up NAND, eleven delay pairs, the Length and Sensitivity decoders and
* the output buffer (Nonaring architecture, sections 4.1 and 4.4). Pairs 1
* to 4 are always active, pairs 1 to 3 never turn and pairs 8 to 11 are
* always nominal. The NAND takes EN and the return of pair 1; its output
* starts the forward row and drives the buffer. The return input of pair 11 is tied low, as the turn
* is taken in pair 11 itself at Length 7.
.subckt tro EN LEN0 LEN1 LEN2 SEN0 SEN1 SEN2 CLK VDD VSS

xnand   EN r1 f0 VDD VSS startup_nand
xbuffer f0 CLK VDD VSS output_buffer

*       LEN0 LEN1 LEN2 TURN4..TURN11 ACT5..ACT11 VDD VSS
xlength LEN0 LEN1 LEN2 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11
+       act5 act6 act7 act8 act9 act10 act11 VDD VSS length_decoder
xsens   SEN0 SEN1 SEN2 sens1 sens2 sens3 sens4 sens5 sens6 sens7 VDD VSS sensitivity_decoder

*       FIN FOUT RIN  ROUT ACT   TURN   SENS  VDD VSS
xpair1  f0  f1   r2   r1   VDD   VSS    sens1 VDD VSS delay_pair
xpair2  f1  f2   r3   r2   VDD   VSS    sens2 VDD VSS delay_pair
xpair3  f2  f3   r4   r3   VDD   VSS    sens3 VDD VSS delay_pair
xpair4  f3  f4   r5   r4   VDD   turn4  sens4 VDD VSS delay_pair
xpair5  f4  f5   r6   r5   act5  turn5  sens5 VDD VSS delay_pair
xpair6  f5  f6   r7   r6   act6  turn6  sens6 VDD VSS delay_pair
xpair7  f6  f7   r8   r7   act7  turn7  sens7 VDD VSS delay_pair
xpair8  f7  f8   r9   r8   act8  turn8  VSS   VDD VSS delay_pair
xpair9  f8  f9   r10  r9   act9  turn9  VSS   VDD VSS delay_pair
xpair10 f9  f10  r11  r10  act10 turn10 VSS   VDD VSS delay_pair
xpair11 f10 f11  VSS  r11  act11 turn11 VSS   VDD VSS delay_pair

* Dummies at the ends of the pair row: a nominal tri-state after pair 11 in
* each row, and a decode inverter before pair 1 in the return row. The node
* between a dummy tri-state's series devices has no contact and floats.
xmnf1 nfdummy VSS VSS     VSS sg13_lv_nmos w=0.5u l=0.13u
xmnf2 VSS     VSS nfdummy VSS sg13_lv_nmos w=0.5u l=0.13u
xmpf1 pfdummy VDD VDD     VDD sg13_lv_pmos w=1.0u l=0.13u
xmpf2 VDD     VDD pfdummy VDD sg13_lv_pmos w=1.0u l=0.13u
xmnr1 nrdummy VSS VSS     VSS sg13_lv_nmos w=0.5u l=0.13u
xmnr2 VSS     VSS nrdummy VSS sg13_lv_nmos w=0.5u l=0.13u
xmpr1 prdummy VDD VDD     VDD sg13_lv_pmos w=1.0u l=0.13u
xmpr2 VDD     VDD prdummy VDD sg13_lv_pmos w=1.0u l=0.13u
xmnl  VSS     VSS VSS     VSS sg13_lv_nmos w=0.15u l=0.13u
xmpl  VDD     VDD VDD     VDD sg13_lv_pmos w=0.15u l=0.13u
.ends

* ------------------------------------------------------------------------------
* tristate_row.spice  Four tri-state inverters between two dummies
* ------------------------------------------------------------------------------
* Each dummy is a nominal tri-state with every gate and contact on its rail.
* The node between the series devices has no contact and floats.
.subckt tristate_row A1 EN1 ENB1 Y1 A2 EN2 ENB2 Y2 A3 EN3 ENB3 Y3 A4 EN4 ENB4 Y4 VDD VSS
x1 A1 EN1 ENB1 Y1 VDD VSS tristate_inverter
x2 A2 EN2 ENB2 Y2 VDD VSS tristate_inverter
x3 A3 EN3 ENB3 Y3 VDD VSS tristate_inverter
x4 A4 EN4 ENB4 Y4 VDD VSS tristate_inverter

* Dummies
xmnl1 nleft  VSS VSS    VSS sg13_lv_nmos w=0.5u l=0.13u
xmnl2 VSS    VSS nleft  VSS sg13_lv_nmos w=0.5u l=0.13u
xmpl1 pleft  VDD VDD    VDD sg13_lv_pmos w=1.0u l=0.13u
xmpl2 VDD    VDD pleft  VDD sg13_lv_pmos w=1.0u l=0.13u
xmnr1 nright VSS VSS    VSS sg13_lv_nmos w=0.5u l=0.13u
xmnr2 VSS    VSS nright VSS sg13_lv_nmos w=0.5u l=0.13u
xmpr1 pright VDD VDD    VDD sg13_lv_pmos w=1.0u l=0.13u
xmpr2 VDD    VDD pright VDD sg13_lv_pmos w=1.0u l=0.13u
.ends

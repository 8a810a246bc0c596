Decode gate leakage per input level
* ------------------------------------------------------------------------------
* gate_leakage.spice  Supply current of the decode inverter and NAND
* ------------------------------------------------------------------------------
* Each gate state has its own supply: the inverter with its input low and
* high, and the NAND at its four input levels (A first). The figures are the
* per-gate currents that the hand checks of the decoder and strip leakage use.
* The start-up NAND is added with EN (its A input) low and the loop's return
* (B) at either level, as it stands in standby.

vground vss 0 0
vhigh   on  0 {vdd}
vlow    off 0 0

vi0  i0  0 {vdd}
xi0  off y0 i0 vss decode_inverter
vi1  i1  0 {vdd}
xi1  on  y1 i1 vss decode_inverter
vn00 n00 0 {vdd}
xn00 off off y2 n00 vss decode_nand
vn01 n01 0 {vdd}
xn01 off on  y3 n01 vss decode_nand
vn10 n10 0 {vdd}
xn10 on  off y4 n10 vss decode_nand
vn11 n11 0 {vdd}
xn11 on  on  y5 n11 vss decode_nand
vs0  s0  0 {vdd}
xs0  off off y6 s0  vss startup_nand
vs1  s1  0 {vdd}
xs1  off on  y7 s1  vss startup_nand

.control
set num_threads=1
op
let inv_low_pa   = -1e12 * i(vi0)
let inv_high_pa  = -1e12 * i(vi1)
let nand_00_pa   = -1e12 * i(vn00)
let nand_01_pa   = -1e12 * i(vn01)
let nand_10_pa   = -1e12 * i(vn10)
let nand_11_pa   = -1e12 * i(vn11)
let startup_b_low_pa  = -1e12 * i(vs0)
let startup_b_high_pa = -1e12 * i(vs1)
print inv_low_pa inv_high_pa nand_00_pa nand_01_pa nand_10_pa nand_11_pa
print startup_b_low_pa startup_b_high_pa
quit
.endc

.end

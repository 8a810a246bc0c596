TRO cost at Length 7, Sensitivity 7
* ------------------------------------------------------------------------------
* tro_77.spice  Core time of the TRO per simulated nanosecond
* ------------------------------------------------------------------------------
* Run by bench/cost/time_tro.sh in a folder whose models.spice holds the ss
* section of the kit's cornerMOSlv library and whose cells.spice holds the
* subcircuit tro. Code (7, 7) at ss, 1.08 V, 125 C,
* CLK into 30 fF, 100 ns at the step cap cap_ps; prints the frequency of the
* last whole period, so that two runs can be seen to simulate the same loop.

.include models.spice
.temp 125
.param vdd = 1.08
.param cap_ps = 50
.include cells.spice

vsupply vdd  0 {vdd}
vground vss  0 0
ven     en   0 pwl(0 0 0.2n 0 0.22n {vdd})
vlen0   len0 0 {vdd}
vlen1   len1 0 {vdd}
vlen2   len2 0 {vdd}
vsen0   sen0 0 {vdd}
vsen1   sen1 0 {vdd}
vsen2   sen2 0 {vdd}
vcap    capn 0 {cap_ps}

xtro    en len0 len1 len2 sen0 sen1 sen2 clk vdd vss tro
cload   clk vss 30f

.control
set num_threads=1
op
let x = v(capn) * 1e-12
set cap = "$&x"
let v90 = 0.9 * v(vdd)
set v90 = "$&v90"
save clk
tran $cap 100n 0 $cap
meas tran t_a when v(clk)=$v90 rise=2
meas tran t_b when v(clk)=$v90 rise=3
let freq_mhz = 1e-6 / (t_b - t_a)
print freq_mhz
quit
.endc

.end

TRO supply current
* ------------------------------------------------------------------------------
* current.spice  Average supply current at Length 0, Sensitivity 0, enabled
* ------------------------------------------------------------------------------
* The code (0, 0) is the sources' rest level. The supply current, CLK's 30 fF
* load included, is averaged over whole periods between rising 90 % crossings
* of CLK, after one settling period: periods 2 to 3. A CLK that does not
* reach 90 % and 10 % of the supply there fails its measure and the run. The window is three
* periods of 6.5 ns, the slowest corner's Length 0 period (about 6.1 ns at
* ss, 1.08 V, 125 C) with margin; the row runs it at 1.2 V. The step cap is
* step_ps.

.param step_ps = 100

vsupply vdd  0 {vdd}
vground vss  0 0
ven     en   0 pwl(0 0 0.2n 0 0.22n {vdd})
vlen0   len0 0 0
vlen1   len1 0 0
vlen2   len2 0 0
vsen0   sen0 0 0
vsen1   sen1 0 0
vsen2   sen2 0 0

xtro    en len0 len1 len2 sen0 sen1 sen2 clk vdd vss tro
cload   clk vss 30f
vcap    capn 0 {step_ps}

.control
set num_threads=1
* Plain Newton never finds the EN-low operating point of the extracted TRO,
* and gmin stepping starts again from zero after it, so it is skipped
option noopiter
* The levels come from the sources themselves: each transient runs its own
* operating point, so none is run before the first
let vsup = @vsupply[dc]
set vsup = "$&vsup"
let x = @vcap[dc] * 1e-12
set cap = "$&x"
let v90 = 0.9 * $vsup
let v10 = 0.1 * $vsup
set v90 = "$&v90"
set v10 = "$&v10"
save clk vsupply#branch
tran $cap 19.7n 0 $cap
meas tran t_first when v(clk)=$v90 rise=2
meas tran t_last  when v(clk)=$v90 rise=3
meas tran t_low   when v(clk)=$v10 fall=3
meas tran i_avg avg i(vsupply) from=t_first to=t_last
* (t_low gt 0) is 1; it ties the figure to the 10 % measure
let idd_ua = -1e6 * i_avg * (t_low gt 0)
let f_mhz = 1e-6 / (t_last - t_first)
print idd_ua f_mhz
quit
.endc

.end

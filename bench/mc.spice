TRO mismatch
* ------------------------------------------------------------------------------
* mc.spice  Frequency at Length 4, Sensitivity 4, for the mismatch samples
* ------------------------------------------------------------------------------
* One sample a run. The code is set by the sources' levels before the
* operating point, with EN low (case C-1). The frequency is taken between
* the rising 90 % crossings of CLK after one settling period. The 30
* samples reached their last measured crossing between 31.37 and 31.80 ns
* in the CI runs at 6d76fca and 7725f70, so the window ends at 33.2 ns, 4 %
* past the latest; a sample slower than that fails its measure and the run.
* The window ends the transient only: sample 1 gave the same crossings to
* all seven printed digits in windows of 42.2 and 36.2 ns. The step cap is
* step_ps.

.param step_ps = 200

vsupply vdd  0 {vdd}
vground vss  0 0
ven     en   0 pwl(0 0 0.2n 0 0.22n {vdd})
vlen0   len0 0 0
vlen1   len1 0 0
vlen2   len2 0 {vdd}
vsen0   sen0 0 0
vsen1   sen1 0 0
vsen2   sen2 0 {vdd}
vcap    capn 0 {step_ps}

xtro    en len0 len1 len2 sen0 sen1 sen2 clk vdd vss tro
cload   clk vss 30f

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
save clk
tran $cap 33.2n 0 $cap
meas tran t_first when v(clk)=$v90 rise=2
meas tran t_last  when v(clk)=$v90 rise=3
meas tran t_low   when v(clk)=$v10 fall=3
* (t_low gt 0) is 1; it ties the figure to the 10 % measure
let freq_mhz = 1e-6 / (t_last - t_first) * (t_low gt 0)
print freq_mhz
quit
.endc

.end

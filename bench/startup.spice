TRO start-up
* ------------------------------------------------------------------------------
* startup.spice  Enable to the first full-swing CLK edge, Length 0 and 7
* ------------------------------------------------------------------------------
* Each code is set while EN is low and its transient starts from the
* operating point with EN low (case C-1). EN crosses half the supply at
* 0.21 ns. CLK rests high, so its first full-swing edge is its first fall to
* 10 % of the supply. The steady period is taken between the rising 90 %
* crossings after one settling period, as in the length bench, and the figure
* is the time from EN to that edge in steady periods, the larger of Length 0
* and 7 at Sensitivity 0. A coarse probe of Length 0 gives the period that
* sets the step cap (period over step_div) and the windows. A CLK that never
* falls to 10 %, or never reaches 90 % again, fails its measure and the run.

.param step_div = 25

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
vdiv    div  0 {step_div}

.control
set num_threads=1
* Plain Newton never finds the EN-low operating point of the extracted TRO,
* and gmin stepping starts again from zero after it, so it is skipped
option noopiter
* The levels come from the sources themselves: each transient runs its own
* operating point, so none is run before the first
let vsup = @vsupply[dc]
set vsup = "$&vsup"
let x = @vdiv[dc]
set div = "$&x"
let v10 = 0.1 * $vsup
let v90 = 0.9 * $vsup
set v10 = "$&v10"
set v90 = "$&v90"

* Probe of Length 0 at a 200 ps cap, for 30 ns below 1.15 V and 20 ns at
* 1.2 V and above, as in the length bench
let x = 30e-9 - 10e-9 * ($vsup gt 1.15)
set probe_window = "$&x"
save clk
tran 200p $probe_window 0 200p
meas tran t_first when v(clk)=$v90 rise=2
meas tran t_last  when v(clk)=$v90 rise=3
let p = t_last - t_first
set period0 = "$&p"
let x = 1e9 * $probe_window
set simulated = "$&x"
destroy all

foreach len 0 7
  let b = ($len - 2 * floor($len / 2)) * $vsup
  alter vlen0 dc = $&b
  let b = (floor($len / 2) - 2 * floor($len / 4)) * $vsup
  alter vlen1 dc = $&b
  let b = floor($len / 4) * $vsup
  alter vlen2 dc = $&b
  let b = (0 - 2 * floor(0 / 2)) * $vsup
  alter vsen0 dc = $&b
  let b = (floor(0 / 2) - 2 * floor(0 / 4)) * $vsup
  alter vsen1 dc = $&b
  let b = floor(0 / 4) * $vsup
  alter vsen2 dc = $&b
  let window = 0.2e-9 + 3 * $period0 * (9.5 + 2 * $len) / 9.5
  let cap = $period0 / $div
  save clk en
  tran $&cap $&window 0 $&cap
  let x = $simulated + 1e9 * window
  set simulated = "$&x"
  meas tran t_enable when v(en)=0.5*$vsup rise=1
  meas tran t_edge   when v(clk)=$v10 fall=1
  meas tran t_first  when v(clk)=$v90 rise=2
  meas tran t_last   when v(clk)=$v90 rise=3
  let periods = (t_edge - t_enable) / (t_last - t_first)
  set periods$len = "$&periods"
  echo "periods_l$len = $&periods"
  destroy all
end
let periods = max($periods0, $periods7)
print periods
let simulated_ns = $simulated
print simulated_ns
quit
.endc

.end

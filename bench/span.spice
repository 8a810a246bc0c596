TRO span
* ------------------------------------------------------------------------------
* span.spice  Frequency span of the TRO, Length 0 to 7
* ------------------------------------------------------------------------------
* Codes (0, 0), (7, 0), (0, 7) and (7, 7) as (Sensitivity, Length), CLK into
* 30 fF, with the step cap and crossings of the length bench, so both give
* the same frequencies. Each code is set while EN is low and its transient
* starts from the operating point with EN low (case C-1). The step cap is
* the (0, 0) period over step_div for every code; a cap that followed each
* code's own period would move the figure away from the length bench. Each
* code's window follows the cell model from a measured period, as in the
* length bench. Length 0 at Sensitivity 7 counts a sensitive cell as six
* nominal ones, because the undersized_tristate fault runs this bench alone:
* in the CI run at 7725f70 its (7, 0) code ran 4.7 and 5.3 times as long as
* (0, 0) at tt and ss, and six gives 5.2, so the window of 2.85 estimated
* periods is 2.80 real ones at ss against the 2.52 that its crossings need.
* Length 7 is estimated from Length 0 at Sensitivity 0 with a whole period
* of spare, as the model reads up to 9 % short over seven Length codes.

.param step_div = 25
.param settle   = 1
.param measured = 1

vsupply vdd  0 {vdd}
vground vss  0 0
ven     en   0 pwl(0 0 0.2n 0 0.22n {vdd})
vlen0   len0 0 0
vlen1   len1 0 0
vlen2   len2 0 0
vsen0   sen0 0 0
vsen1   sen1 0 0
vsen2   sen2 0 0
vdiv    div  0 {step_div}
vsettle nset 0 {settle}
vmeas   nmea 0 {measured}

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
let x = @vdiv[dc]
set div = "$&x"
let x = @vsettle[dc]
set settle = "$&x"
let x = @vmeas[dc]
set measured = "$&x"
let x = $settle + 1
set first = "$&x"
let x = $settle + $measured + 1
set last = "$&x"
let v10 = 0.1 * $vsup
let v90 = 0.9 * $vsup
set v10 = "$&v10"
set v90 = "$&v90"

* ------------------------------------------------------------------------------
* Probe of code (0, 0)
* ------------------------------------------------------------------------------
* Probe: code (0, 0) at a 200 ps cap, for 30 ns below 1.15 V and 20 ns at
* 1.2 V and above. Its third 90 % rise fell at 20.2 ns at ss, 1.08 V, 125 C
* and by 12.9 ns at the 1.2 V corners (CI run at 7725f70); the slowest probe
* at 1.2 V, ss at 125 C, is 28 % longer than tt's in the TRO sweep. Any
* window of 20 ns or more starts the transient with the same step, so the
* period does not depend on it.
let x = 30e-9 - 10e-9 * ($vsup gt 1.15)
set probe_window = "$&x"
save clk
tran 200p $probe_window 0 200p
meas tran t_first when v(clk)=$v90 rise=$first
meas tran t_last  when v(clk)=$v90 rise=$last
let p = (t_last - t_first) / $measured
set period0 = "$&p"
let x = 1e9 * $probe_window
set simulated = "$&x"
set ratio = 6
set reference = "$&p"
set delays_ref = 9.5
set spare = 1
destroy all

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
foreach len 0 7
  foreach sens 0 7
    * Code levels
    let b = ($len - 2 * floor($len / 2)) * $vsup
    alter vlen0 dc = $&b
    let b = (floor($len / 2) - 2 * floor($len / 4)) * $vsup
    alter vlen1 dc = $&b
    let b = floor($len / 4) * $vsup
    alter vlen2 dc = $&b
    let b = ($sens - 2 * floor($sens / 2)) * $vsup
    alter vsen0 dc = $&b
    let b = (floor($sens / 2) - 2 * floor($sens / 4)) * $vsup
    alter vsen1 dc = $&b
    let b = floor($sens / 4) * $vsup
    alter vsen2 dc = $&b

    * Window from a measured period
    let active = 4 + $len
    let sensitive = min($sens, active)
    let delays = 1.5 + 2 * active + 2 * ($ratio - 1) * sensitive
    let estimate = $reference * delays / $delays_ref
    let window = 0.2e-9 + ($settle + $measured + $spare) * estimate
    let cap = $period0 / $div
    save clk
    tran $&cap $&window 0 $&cap
    let x = $simulated + 1e9 * window
    set simulated = "$&x"

    * A window that holds too few crossings, as a sensitive cell much slower
    * than counted gives, is run once more at three times its length. Only
    * the first try's measures may fail (the bench's may_fail); a failed
    * retry voids the run.
    let try_first = 0
    let try_last = 0
    let try_low = 0
    meas tran try_first when v(clk)=$v90 rise=$first
    meas tran try_last  when v(clk)=$v90 rise=$last
    meas tran try_low   when v(clk)=$v10 fall=$last
    let found = (try_first gt 0) * (try_last gt 0) * (try_low gt 0)
    if found
      let t_first = try_first
      let t_last = try_last
      let t_low = try_low
    else
      echo "retry$sens$len: window $&window s too short"
      let window = 3 * window
      save clk
      tran $&cap $&window 0 $&cap
      let x = $simulated + 1e9 * window
      set simulated = "$&x"
      meas tran t_first when v(clk)=$v90 rise=$first
      meas tran t_last  when v(clk)=$v90 rise=$last
      meas tran t_low   when v(clk)=$v10 fall=$last
    end

    * Frequency
    * (t_low gt 0) is 1; it ties the figure to the 10 % measure
    let f = 1e-6 * $measured / (t_last - t_first) * (t_low gt 0)
    set f$sens$len = "$&f"
    echo "freq$sens$len = $&f"

    * Delay ratio r from (7, 0), 1.5 + 8 r delays against 9.5 at (0, 0)
    let p = (t_last - t_first) / $measured
    set reference = "$&p"
    set spare = 0.85
    if $len = 0
      if $sens = 0
        set period00 = "$&p"
      end
      if $sens = 7
        let r = (9.5 * p / $period00 - 1.5) / 8
        set ratio = "$&r"
        set reference = "$period00"
        let delays = 9.5
        set spare = 1
      end
    end
    let x = delays
    set delays_ref = "$&x"
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Span
* ------------------------------------------------------------------------------
let span0 = $f00 / $f07
let span7 = $f70 / $f77
let span  = min(span0, span7)
print span0 span7 span
let simulated_ns = $simulated
print simulated_ns
quit
.endc

.end

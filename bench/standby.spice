TRO standby
* ------------------------------------------------------------------------------
* standby.spice  Supply current with EN low, codes (0, 0) and (7, 7)
* ------------------------------------------------------------------------------
* Operating points with EN held low, at Length and Sensitivity 0 and at 7;
* the figure is the larger current in nA. The code sources' own current is
* the bench's, not the TRO's.

vsupply vdd  0 {vdd}
vground vss  0 0
ven     en   0 0
vlen0   len0 0 0
vlen1   len1 0 0
vlen2   len2 0 0
vsen0   sen0 0 0
vsen1   sen1 0 0
vsen2   sen2 0 0

xtro    en len0 len1 len2 sen0 sen1 sen2 clk vdd vss tro
cload   clk vss 30f

.control
set num_threads=1
op
let i00 = -1e9 * i(vsupply)
let vsup = v(vdd)
set vsup = "$&vsup"
set idd00 = "$&i00"
alter vlen0 dc = $vsup
alter vlen1 dc = $vsup
alter vlen2 dc = $vsup
alter vsen0 dc = $vsup
alter vsen1 dc = $vsup
alter vsen2 dc = $vsup
op
let idd77_na = -1e9 * i(vsupply)
let idd00_na = $idd00
let idd_na = max(idd00_na, idd77_na)
print idd00_na idd77_na idd_na
quit
.endc

.end

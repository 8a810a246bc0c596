Length and Sensitivity decoders
* ------------------------------------------------------------------------------
* decoder.spice  Truth tables and leakage of both decoders, all eight codes
* ------------------------------------------------------------------------------
* One DC sweep steps the code from 0 to 7 on both decoders at once. The bench
* sources set the three bits of the code from the sweep voltage. Each decoder
* has its own supply, so that the leakage of each is its own.

vlen_supply vdd_len 0 {vdd}
vsen_supply vdd_sen 0 {vdd}
vground     vss     0 0
vcode       code    0 0

* Bit k of the code: floor(code / 2^k) - 2 floor(code / 2^(k+1)), at the supply
bbit0 bit0 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bbit1 bit1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bbit2 bit2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))

*         LEN0 LEN1 LEN2 TURN4..TURN11 ACT5..ACT11 VDD VSS
xlength bit0 bit1 bit2 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11
+        act5 act6 act7 act8 act9 act10 act11 vdd_len vss length_decoder
xsens   bit0 bit1 bit2 sens1 sens2 sens3 sens4 sens5 sens6 sens7 vdd_sen vss sensitivity_decoder

.control
set num_threads=1
dc vcode 0 7 1
let code = v(code)
let vsup = v(vdd_len)
let high = 0.8 * vsup
let low  = 0.2 * vsup

* An output is wrong when it is not above 80 % of the supply where the truth
* table has it high, or not below 20 % where it has it low
let bad = 0 * code
let e = code eq 0
let bad = bad + e * (v(turn4) le high) + (1 - e) * (v(turn4) ge low)
let e = code eq 1
let bad = bad + e * (v(turn5) le high) + (1 - e) * (v(turn5) ge low)
let e = code eq 2
let bad = bad + e * (v(turn6) le high) + (1 - e) * (v(turn6) ge low)
let e = code eq 3
let bad = bad + e * (v(turn7) le high) + (1 - e) * (v(turn7) ge low)
let e = code eq 4
let bad = bad + e * (v(turn8) le high) + (1 - e) * (v(turn8) ge low)
let e = code eq 5
let bad = bad + e * (v(turn9) le high) + (1 - e) * (v(turn9) ge low)
let e = code eq 6
let bad = bad + e * (v(turn10) le high) + (1 - e) * (v(turn10) ge low)
let e = code eq 7
let bad = bad + e * (v(turn11) le high) + (1 - e) * (v(turn11) ge low)
let e = code ge 1
let bad = bad + e * (v(act5) le high) + (1 - e) * (v(act5) ge low)
let e = code ge 2
let bad = bad + e * (v(act6) le high) + (1 - e) * (v(act6) ge low)
let e = code ge 3
let bad = bad + e * (v(act7) le high) + (1 - e) * (v(act7) ge low)
let e = code ge 4
let bad = bad + e * (v(act8) le high) + (1 - e) * (v(act8) ge low)
let e = code ge 5
let bad = bad + e * (v(act9) le high) + (1 - e) * (v(act9) ge low)
let e = code ge 6
let bad = bad + e * (v(act10) le high) + (1 - e) * (v(act10) ge low)
let e = code ge 7
let bad = bad + e * (v(act11) le high) + (1 - e) * (v(act11) ge low)
let e = code ge 1
let bad = bad + e * (v(sens1) le high) + (1 - e) * (v(sens1) ge low)
let e = code ge 2
let bad = bad + e * (v(sens2) le high) + (1 - e) * (v(sens2) ge low)
let e = code ge 3
let bad = bad + e * (v(sens3) le high) + (1 - e) * (v(sens3) ge low)
let e = code ge 4
let bad = bad + e * (v(sens4) le high) + (1 - e) * (v(sens4) ge low)
let e = code ge 5
let bad = bad + e * (v(sens5) le high) + (1 - e) * (v(sens5) ge low)
let e = code ge 6
let bad = bad + e * (v(sens6) le high) + (1 - e) * (v(sens6) ge low)
let e = code ge 7
let bad = bad + e * (v(sens7) le high) + (1 - e) * (v(sens7) ge low)
let logic_errors = mean(bad) * length(bad)

* Largest supply current of each decoder over the eight codes, and their sum,
* which bounds both decoders at any pair of codes
let length_na = 1e9 * vecmax(-i(vlen_supply))
let sens_na   = 1e9 * vecmax(-i(vsen_supply))
let leak_na   = length_na + sens_na
print logic_errors length_na sens_na leak_na
quit
.endc

.end

Delay cell rings, nominal and sensitive, with loop fanout
* ------------------------------------------------------------------------------
* delay_ring.spice  Delay cell ring frequency, delay ratio and current
* ------------------------------------------------------------------------------
* Two rings of five delay cells, one on the nominal D0 tri-states and one on
* the sensitive ones. Each ring node also drives the D1 inputs of a return
* cell, as a forward output does in the loop. Each ring is closed at 1 ns: cell
* 1 first selects D1 from a held level, then D0 from the ring.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vsupply_n vddn 0 {vdd}
vsupply_s vdds 0 {vdd}
vground   vss  0 0
vhigh     on   0 {vdd}
vlow      off  0 0
vclose    close   0 pwl(0 0 1n 0 1.02n {vdd})
vopen     open    0 pwl(0 {vdd} 1n {vdd} 1.02n 0)

* ------------------------------------------------------------------------------
* Nominal ring
* ------------------------------------------------------------------------------
*            D0  D1  Y   EN0N  ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD  VSS
xn1          n5  off n1  close open  off  on    open close off  on    vddn vss delay_cell
xn2          n1  off n2  on    off   off  on    off  on    off  on    vddn vss delay_cell
xn3          n2  off n3  on    off   off  on    off  on    off  on    vddn vss delay_cell
xn4          n3  off n4  on    off   off  on    off  on    off  on    vddn vss delay_cell
xn5          n4  off n5  on    off   off  on    off  on    off  on    vddn vss delay_cell

* return-cell loads on D1
xrn1         off n1  rn1 on    off   off  on    off  on    off  on    vddn vss delay_cell
xrn2         off n2  rn2 on    off   off  on    off  on    off  on    vddn vss delay_cell
xrn3         off n3  rn3 on    off   off  on    off  on    off  on    vddn vss delay_cell
xrn4         off n4  rn4 on    off   off  on    off  on    off  on    vddn vss delay_cell
xrn5         off n5  rn5 on    off   off  on    off  on    off  on    vddn vss delay_cell

* ------------------------------------------------------------------------------
* Sensitive ring
* ------------------------------------------------------------------------------
*            D0  D1  Y   EN0N  ENB0N EN0S  ENB0S EN1N ENB1N EN1S ENB1S VDD  VSS
xs1          s5  off s1  off   on    close open  open close off  on    vdds vss delay_cell
xs2          s1  off s2  off   on    on    off   off  on    off  on    vdds vss delay_cell
xs3          s2  off s3  off   on    on    off   off  on    off  on    vdds vss delay_cell
xs4          s3  off s4  off   on    on    off   off  on    off  on    vdds vss delay_cell
xs5          s4  off s5  off   on    on    off   off  on    off  on    vdds vss delay_cell

xrs1         off s1  rs1 on    off   off   on    off  on    off  on    vdds vss delay_cell
xrs2         off s2  rs2 on    off   off   on    off  on    off  on    vdds vss delay_cell
xrs3         off s3  rs3 on    off   off   on    off  on    off  on    vdds vss delay_cell
xrs4         off s4  rs4 on    off   off   on    off  on    off  on    vdds vss delay_cell
xrs5         off s5  rs5 on    off   off   on    off  on    off  on    vdds vss delay_cell

.control
set num_threads=1
tran 5p 30n 0 20p

let vmid = 0.5 * v(vddn)[0]

* Periods 2 to 4 after closing, rising edges of node 1
meas tran nominal_t1 when v(n1)=$&vmid rise=2 > /dev/null
meas tran nominal_t2 when v(n1)=$&vmid rise=4 > /dev/null
meas tran sensitive_t1 when v(s1)=$&vmid rise=2 > /dev/null
meas tran sensitive_t2 when v(s1)=$&vmid rise=4 > /dev/null
meas tran nominal_q integ i(vsupply_n) from=nominal_t1 to=nominal_t2 > /dev/null

let f_nominal_mhz   = 2 / (nominal_t2 - nominal_t1) / 1e6
let f_sensitive_mhz = 2 / (sensitive_t2 - sensitive_t1) / 1e6
let delay_ratio     = f_nominal_mhz / f_sensitive_mhz
let t_nominal_ps    = 1e12 / (2 * 5 * f_nominal_mhz * 1e6)
let idd_nominal_ua  = -1e6 * nominal_q / (nominal_t2 - nominal_t1)
print f_nominal_mhz f_sensitive_mhz delay_ratio t_nominal_ps idd_nominal_ua
quit
.endc

.end

Delay pair sensitive select
* ------------------------------------------------------------------------------
* delay_pair_select.spice  Delay pair delay with SENS low and high
* ------------------------------------------------------------------------------
* Four active pairs, turning (TURN high) or not, each with SENS low and high.

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh   on  0 {vdd}
vlow    off 0 0
vfin    fin 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
vrin    rin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})

* ------------------------------------------------------------------------------
* Pairs, named by ACT, TURN and SENS
* ------------------------------------------------------------------------------
*                FIN FOUT     RIN ROUT     ACT TURN SENS VDD VSS
xpair100         fin fout100  rin rout100  on  off  off  vdd vss delay_pair
xpair101         fin fout101  rin rout101  on  off  on   vdd vss delay_pair
xpair110         fin fout110  rin rout110  on  on   off  vdd vss delay_pair
xpair111         fin fout111  rin rout111  on  on   on   vdd vss delay_pair

.control
set num_threads=1
tran 5p 4n 0 10p

let vmid = 0.5 * v(vdd)[0]

* Forward delay, FIN rising to FOUT falling
meas tran forward_nominal trig v(fin) val=$&vmid rise=1 targ v(fout100) val=$&vmid fall=1 > /dev/null
meas tran forward_sensitive trig v(fin) val=$&vmid rise=1 targ v(fout101) val=$&vmid fall=1 > /dev/null

* Turn delay, FOUT falling to ROUT rising
meas tran turn_nominal trig v(fout110) val=$&vmid fall=1 targ v(rout110) val=$&vmid rise=1 > /dev/null
meas tran turn_sensitive trig v(fout111) val=$&vmid fall=1 targ v(rout111) val=$&vmid rise=1 > /dev/null

let forward_ratio = forward_sensitive / forward_nominal
let turn_ratio    = turn_sensitive / turn_nominal
let select_ratio  = min(forward_ratio, turn_ratio)
let forward_ps    = 1e12 * forward_nominal
print forward_ratio turn_ratio select_ratio forward_ps
quit
.endc

.end

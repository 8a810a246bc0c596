Delay pair decode truth table
* ------------------------------------------------------------------------------
* delay_pair.spice  Delay pair logic over all control codes
* ------------------------------------------------------------------------------
* Eight pairs, one for each level of ACT, TURN and SENS. FIN and RIN carry
* opposite levels, so a cell that drove from both inputs at once would sit
* between the rails and count as an error.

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
xpair000         fin fout000  rin rout000  off off  off  vdd vss delay_pair
xpair001         fin fout001  rin rout001  off off  on   vdd vss delay_pair
xpair010         fin fout010  rin rout010  off on   off  vdd vss delay_pair
xpair011         fin fout011  rin rout011  off on   on   vdd vss delay_pair
xpair100         fin fout100  rin rout100  on  off  off  vdd vss delay_pair
xpair101         fin fout101  rin rout101  on  off  on   vdd vss delay_pair
xpair110         fin fout110  rin rout110  on  on   off  vdd vss delay_pair
xpair111         fin fout111  rin rout111  on  on   on   vdd vss delay_pair

.control
set num_threads=1
tran 5p 7n 0 10p

let vmid = 0.5 * v(vdd)[0]
let errors = 0

* Levels with FIN high (at 3.5 ns) and low (at 6.5 ns)
meas tran fout000_high find v(fout000) at=3.5n > /dev/null
meas tran rout000_high find v(rout000) at=3.5n > /dev/null
let errors = errors + ((fout000_high gt vmid) ne 1) + ((rout000_high gt vmid) ne 1)
meas tran fout000_low find v(fout000) at=6.5n > /dev/null
meas tran rout000_low find v(rout000) at=6.5n > /dev/null
let errors = errors + ((fout000_low gt vmid) ne 1) + ((rout000_low gt vmid) ne 0)
meas tran fout001_high find v(fout001) at=3.5n > /dev/null
meas tran rout001_high find v(rout001) at=3.5n > /dev/null
let errors = errors + ((fout001_high gt vmid) ne 1) + ((rout001_high gt vmid) ne 1)
meas tran fout001_low find v(fout001) at=6.5n > /dev/null
meas tran rout001_low find v(rout001) at=6.5n > /dev/null
let errors = errors + ((fout001_low gt vmid) ne 1) + ((rout001_low gt vmid) ne 0)
meas tran fout010_high find v(fout010) at=3.5n > /dev/null
meas tran rout010_high find v(rout010) at=3.5n > /dev/null
let errors = errors + ((fout010_high gt vmid) ne 1) + ((rout010_high gt vmid) ne 0)
meas tran fout010_low find v(fout010) at=6.5n > /dev/null
meas tran rout010_low find v(rout010) at=6.5n > /dev/null
let errors = errors + ((fout010_low gt vmid) ne 1) + ((rout010_low gt vmid) ne 0)
meas tran fout011_high find v(fout011) at=3.5n > /dev/null
meas tran rout011_high find v(rout011) at=3.5n > /dev/null
let errors = errors + ((fout011_high gt vmid) ne 1) + ((rout011_high gt vmid) ne 0)
meas tran fout011_low find v(fout011) at=6.5n > /dev/null
meas tran rout011_low find v(rout011) at=6.5n > /dev/null
let errors = errors + ((fout011_low gt vmid) ne 1) + ((rout011_low gt vmid) ne 0)
meas tran fout100_high find v(fout100) at=3.5n > /dev/null
meas tran rout100_high find v(rout100) at=3.5n > /dev/null
let errors = errors + ((fout100_high gt vmid) ne 0) + ((rout100_high gt vmid) ne 1)
meas tran fout100_low find v(fout100) at=6.5n > /dev/null
meas tran rout100_low find v(rout100) at=6.5n > /dev/null
let errors = errors + ((fout100_low gt vmid) ne 1) + ((rout100_low gt vmid) ne 0)
meas tran fout101_high find v(fout101) at=3.5n > /dev/null
meas tran rout101_high find v(rout101) at=3.5n > /dev/null
let errors = errors + ((fout101_high gt vmid) ne 0) + ((rout101_high gt vmid) ne 1)
meas tran fout101_low find v(fout101) at=6.5n > /dev/null
meas tran rout101_low find v(rout101) at=6.5n > /dev/null
let errors = errors + ((fout101_low gt vmid) ne 1) + ((rout101_low gt vmid) ne 0)
meas tran fout110_high find v(fout110) at=3.5n > /dev/null
meas tran rout110_high find v(rout110) at=3.5n > /dev/null
let errors = errors + ((fout110_high gt vmid) ne 0) + ((rout110_high gt vmid) ne 1)
meas tran fout110_low find v(fout110) at=6.5n > /dev/null
meas tran rout110_low find v(rout110) at=6.5n > /dev/null
let errors = errors + ((fout110_low gt vmid) ne 1) + ((rout110_low gt vmid) ne 0)
meas tran fout111_high find v(fout111) at=3.5n > /dev/null
meas tran rout111_high find v(rout111) at=3.5n > /dev/null
let errors = errors + ((fout111_high gt vmid) ne 0) + ((rout111_high gt vmid) ne 1)
meas tran fout111_low find v(fout111) at=6.5n > /dev/null
meas tran rout111_low find v(rout111) at=6.5n > /dev/null
let errors = errors + ((fout111_low gt vmid) ne 1) + ((rout111_low gt vmid) ne 0)

let logic_errors = errors
print logic_errors
quit
.endc

.end

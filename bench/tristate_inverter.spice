Tri-state inverter delay and disabled leakage
* ------------------------------------------------------------------------------
* tristate_inverter.spice  Tri-state inverter delay and leakage bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh   on  0 {vdd}
vlow    off 0 0

vstim stim 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* The driver output carries the same delay-cell load as the DUT output, so the
* DUT sees the input slew of a loop node.
xdriver     stim on  off in   vdd vss tristate_inverter

xdrive_off1 off  off on  in   vdd vss tristate_inverter
xdrive_off2 off  off on  in   vdd vss tristate_inverter
xdrive_off3 off  off on  in   vdd vss tristate_inverter

xdrive_in1  in   on  off din1 vdd vss tristate_inverter
xdrive_in2  in   on  off din2 vdd vss tristate_inverter
xdrive_in3  in   on  off din3 vdd vss tristate_inverter

* ------------------------------------------------------------------------------
* DUT and delay-cell load
* ------------------------------------------------------------------------------
xdut        in   on  off out  vdd vss tristate_inverter

* three disabled drains
xload_off1  off  off on  out  vdd vss tristate_inverter
xload_off2  off  off on  out  vdd vss tristate_inverter
xload_off3  off  off on  out  vdd vss tristate_inverter

* four enabled inputs
xload_in1   out  on  off lin1 vdd vss tristate_inverter
xload_in2   out  on  off lin2 vdd vss tristate_inverter
xload_in3   out  on  off lin3 vdd vss tristate_inverter
xload_in4   out  on  off lin4 vdd vss tristate_inverter

* ------------------------------------------------------------------------------
* Disabled leakage
* ------------------------------------------------------------------------------
* off NMOS enable device, Y high
xleak_n     on   off on  yhigh vdd vss tristate_inverter
vyhigh      yhigh 0 {vdd}

* off PMOS enable device, Y low
xleak_p     off  off on  ylow  vdd vss tristate_inverter
vylow       ylow  0 0

.control
set num_threads=1

* leakage
op
let leak_n_pa   = -1e12 * i(vyhigh)
let leak_p_pa   =  1e12 * i(vylow)
let leak_max_pa = max(abs(leak_n_pa), abs(leak_p_pa))
print leak_n_pa leak_p_pa leak_max_pa

* delay, 50 % to 50 %
tran 1p 7n 0 1p
let vmid = 0.5 * v(vdd)[0]

* meas prints its result in seconds under its own name, which signoff would
* read as a figure, so its output is discarded and the ps values printed below.
meas tran rise_delay trig v(in) val=$&vmid fall=1 targ v(out) val=$&vmid rise=1 > /dev/null
meas tran fall_delay trig v(in) val=$&vmid rise=1 targ v(out) val=$&vmid fall=1 > /dev/null

let tpd_rise_ps = 1e12 * rise_delay
let tpd_fall_ps = 1e12 * fall_delay
let tpd_max_ps  = max(tpd_rise_ps, tpd_fall_ps)

print tpd_rise_ps tpd_fall_ps tpd_max_ps
quit
.endc

.end

Output buffer
* ------------------------------------------------------------------------------
* output_buffer.spice  Output edge, input load and leakage of the output buffer
* ------------------------------------------------------------------------------
* Edge: the start-up NAND drives the buffer, as in the TRO, and CLK carries the
* 30 fF load. Load: the same ramp from a bench source charges the buffer input
* and a delay-cell D0 input (D0 nominal selected, as in a forward cell at
* Sensitivity 0), and the charge over each edge over the supply is the
* capacitance. Leakage: a third buffer with its own supply, input low and high.
* Drive: two more buffers with CLK held at the far rail by a bench source, whose
* current is the last stage's saturation current, for the hand check of the
* edge.

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
vsupply_b vddb 0 {vdd}
vsupply_n vddn 0 {vdd}
vsupply_c vddc 0 {vdd}
vsupply_l vddl 0 {vdd}
vground   vss  0 0
vhigh     on   0 {vdd}
vlow      off  0 0

* ------------------------------------------------------------------------------
* Edge into 30 fF
* ------------------------------------------------------------------------------
vin     in   0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xnand   in on nout vddn vss startup_nand
xbuf    nout clk vddb vss output_buffer
cload   clk vss 30f

* ------------------------------------------------------------------------------
* Input load, same ramp into both
* ------------------------------------------------------------------------------
vramp_b rb 0 pwl(0 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
vramp_c rc 0 pwl(0 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
xcapb   rb yb vddc vss output_buffer
*       D0 D1  Y  EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD  VSS
xcapc   rc off yc on   off   off  on    off  on    off  on    vddc vss delay_cell

* ------------------------------------------------------------------------------
* Leakage, input low then high
* ------------------------------------------------------------------------------
vlevel  level 0 0
blin    lin   0 v = {vdd} * v(level)
xleak   lin ly vddl vss output_buffer

* ------------------------------------------------------------------------------
* Last-stage drive, CLK held at the rail that the on device pulls away from
* ------------------------------------------------------------------------------
vsupply_d vddd 0 {vdd}
vhold_n   yn  0 {vdd}
vhold_p   yp  0 0
xdrive_n  off yn vddd vss output_buffer
xdrive_p  on  yp vddd vss output_buffer

.control
set num_threads=1

* Leakage at the two input levels
dc vlevel 0 1 1
let leak_na = 1e9 * vecmax(-i(vsupply_l))
let drive_n_ua = -1e6 * i(vhold_n)[0]
let drive_p_ua = 1e6 * i(vhold_p)[0]
print leak_na drive_n_ua drive_p_ua

tran 2p 12n 0 10p
let vsup = v(vddb)[0]
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup

* 10 to 90 % edges at CLK
meas tran fall_s trig v(clk) val=$&v90 fall=1 targ v(clk) val=$&v10 fall=1 > /dev/null
meas tran rise_s trig v(clk) val=$&v10 rise=1 targ v(clk) val=$&v90 rise=1 > /dev/null
let fall_ps = 1e12 * fall_s
let rise_ps = 1e12 * rise_s
let edge_ps = max(fall_ps, rise_ps)

* Charge from each ramp over its rising and its falling edge
meas tran qb_rise integ i(vramp_b) from=7.9n to=9.5n > /dev/null
meas tran qb_fall integ i(vramp_b) from=9.9n to=11.5n > /dev/null
meas tran qc_rise integ i(vramp_c) from=7.9n to=9.5n > /dev/null
meas tran qc_fall integ i(vramp_c) from=9.9n to=11.5n > /dev/null
let cbuffer_ff = 1e15 * (abs(qb_rise) + abs(qb_fall)) / (2 * vsup)
let cd0_ff     = 1e15 * (abs(qc_rise) + abs(qc_fall)) / (2 * vsup)
let load_ratio = cbuffer_ff / cd0_ff
print rise_ps fall_ps edge_ps cbuffer_ff cd0_ff load_ratio
quit
.endc

.end

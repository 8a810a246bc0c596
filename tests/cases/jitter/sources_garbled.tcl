# Test source table, hand-written in the form that bench/jitter/sizing.tcl writes
set sample 2e-11
set band   {8e7 2.5e10}
set sources {
    nominal   1.5e-07
    sensitive 2.5e-07
    nand      2e-07
}
set noise_volts {
    nominal   0.0012

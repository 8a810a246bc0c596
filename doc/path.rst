==============================
Nonaring critical-path replica
==============================

1 Path
======

The critical-path replica is a register-to-register path built at transistor level from the kit's sg13g2_stdcell SPICE netlists, which are read from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` at run time. A launching sg13g2_dfrbp_1 drives a chain of 59 gates, and the chain output is the D input of a capturing sg13g2_dfrbp_1. Both flip-flops share one clock, and RESET_B is held high. Every gate output also drives the input of an sg13g2_inv_1 whose output is left open, so that each stage carries one extra gate load. The launching flip-flop's Q drives the first gate only.

The chain repeats the five gates below in order, starting from the launching flip-flop. The side inputs are tied to VDD or VSS so that the path input sets the output.

.. list-table::
   :header-rows: 1

   * - Cell
     - Path input
     - Output
     - Tied high
     - Tied low
     - Sense
   * - sg13g2_nand2_1
     - A
     - Y
     - B
     -
     - inverting
   * - sg13g2_nor2_1
     - A
     - Y
     -
     - B
     - inverting
   * - sg13g2_xor2_1
     - A
     - X
     -
     - B
     - non-inverting
   * - sg13g2_a21oi_1
     - A1
     - Y
     - A2
     - B1
     - inverting
   * - sg13g2_mux2_1
     - A0
     - X
     -
     - A1, S
     - non-inverting

The 59 gates hold 36 inverting gates, so a rising Q reaches the capturing flip-flop as rising data. The chain is described once, in ``bench/path/chain.tcl`` (the pattern, each cell's path input, output and tied inputs, and the depth), so that the Liberty comparison can read the same description.

2 Maximum frequency
===================

The maximum frequency of the path, f_path, follows case C-3 of the design review table. For the rising and for the falling launched edge, the clock-to-Q, the chain delay and the setup of the data edge that arrives at the capturing flip-flop are added. The larger of the two sums is the period, and f_path is its inverse.

Clock-to-Q and both chain delays come from one transient of the whole path, in which the launching flip-flop launches a rising edge and then a falling edge. Delays are taken from 50 % to 50 %, clock-to-Q from CLK to Q, and the chain delay from Q to the chain output. The clock is a linear ramp of 50 ps (0 to 100 %). Each launched edge is given a window of 1 ns plus 0.2 ns per gate (12.8 ns at 59 gates), which holds the chain at ss, 1.08 V, 125 C with about 3 ns to spare. The run fails if Q or the chain output is not beyond 0.1 VDD or 0.9 VDD, as expected, before each clock edge and at the end. The slave latch of the launching flip-flop is bistable at the operating point, so Q is steered low with a nodeset and then checked before the first edge.

Setup is bisected on a lone sg13g2_dfrbp_1, for rising and for falling data in the same runs. Setup is the time from the 50 % point of D to the 50 % point of the clock edge under test. D is a linear ramp with the 20 % to 80 % time of the chain output's edge of the same direction, read from the path run of the same condition (74.5 ps rising and 72.6 ps falling at tt, 1.2 V, 27 C). A run passes when all three conditions below hold:

- clock-to-Q triggers on the clock edge under test,
- clock-to-Q is at most 1.10 times that of a reference run with 900 ps of setup,
- Q is above 0.9 VDD (rising data) or below 0.1 VDD (falling data) 0.8 ns after the clock edge.

The bracket runs from 0 to 400 ps and is halved six times, which leaves 6.25 ps. The passing end is kept, so setup is overstated by at most 6.25 ps and f_path is understated by at most about 0.1 %. Both ends of the final bracket must have been seen to fail and to pass, or the bisection has not converged and the command fails.

With a sharp data edge of 30 ps (20 % to 80 %), the same bisection gives 125.00 ps for both polarities at tt, 1.2 V, 27 C, and 212.50 ps (rising) and 200.00 ps (falling) at ss, 1.08 V, 125 C. The setup bisected apart from the project for case C-3 (118.0 and 118.5 ps at tt, 203.9 and 194.4 ps at ss) lies inside those brackets or less than 3 ps below them. The chain's own edge therefore adds 12.5 ps of setup at tt and 31 to 38 ps at ss.

Every run uses one ngspice thread and a fixed step (5 ps for the path, 1 ps for setup). A path run plus seven setup runs make one condition, with 43.3 ns of simulated time.

3 Chain depth
=============

The depth was chosen from the estimate of the tri-state inverter bench (Nonaring cell sheet, section 4.1), because the delay-cell study had not landed. At 203.6 ps per delay-cell-loaded stage (tt, 1.2 V, 27 C, extracted, in the CI run at commit d85858c), the TRO runs near 258.5 MHz at Length 0 (8 cells and the start-up NAND as 1.5 cell delays, period 2 x 9.5 x 203.6 ps) and near 104.5 MHz at Length 7 (2 x 23.5 x 203.6 ps), with a geometric middle of 164.4 MHz. The depths nearest that middle give the frequencies below at tt, 1.2 V, 27 C.

.. list-table::
   :header-rows: 1

   * - Depth
     - f_path (MHz)
   * - 58
     - 165.59
   * - 59
     - 163.04
   * - 60
     - 159.92

A depth of 59 gates was chosen. Depths 58 and 59 lie about equally far from the middle (0.7 % above and 0.8 % below), and the deeper path was kept. By the same estimate, a path at 250 MHz would sit at the top of the Length range, next to Length 0, and leave almost no codes to calibrate the TRO below it (design review finding DR-5). The depth is the single variable ``depth`` in ``bench/path/chain.tcl``.

The delay-cell ring has since been run (Nonaring cell sheet, section 4.2). Its extracted nominal cell delay of 223.4 ps at tt puts the middle of the Length range near 150 MHz, which a depth of 64 would meet (149.84 MHz, and 146.86 MHz at 65, from ``tclsh bench/path/fpath.tcl -process tt -vdd 1.2 -temp 27 -depth 64``). The schematic loop of the code-step study (design review case C-1) ran at 123.6 MHz at Length 7 against 95 MHz from the ring, because a return cell drives half the fanout of a forward cell, which the ring does not model. The two estimates bracket the present depth, so 59 gates are kept until the extracted TRO has been simulated at Length 0 and 7.

4 Figures
=========

The table below gives f_path in MHz at every corner of the specification and every supply. It was made with ``tclsh bench/path/fpath.tcl -all`` on the schematic of section 1, in 200 ngspice runs with 1082.5 ns of simulated time in all, two runs at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V
     - 1.14 V
     - 1.20 V
     - 1.26 V
     - 1.32 V
   * - tt, 27 C
     - 128.64
     - 145.78
     - 163.04
     - 179.95
     - 196.72
   * - ss, 125 C
     - 103.31
     - 116.72
     - 130.02
     - 143.16
     - 156.19
   * - ff, -40 C
     - 162.45
     - 183.91
     - 205.10
     - 226.24
     - 247.30
   * - sf, 27 C
     - 131.66
     - 149.38
     - 166.92
     - 184.39
     - 201.52
   * - fs, 27 C
     - 125.46
     - 142.46
     - 159.43
     - 176.21
     - 192.88

The parts at the nominal condition of each corner are listed below, in ps. The rising launch sets the period at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - tcq rise
     - tcq fall
     - Chain rise
     - Chain fall
     - Data slew rise
     - Data slew fall
     - Setup rise
     - Setup fall
     - Rising launch
     - Falling launch
     - f_path (MHz)
   * - tt, 1.20 V, 27 C
     - 191.3
     - 170.3
     - 5804.7
     - 5747.4
     - 74.5
     - 72.6
     - 137.50
     - 137.50
     - 6133.5
     - 6055.2
     - 163.04
   * - ss, 1.08 V, 125 C
     - 294.1
     - 265.5
     - 9141.8
     - 9065.8
     - 107.8
     - 110.8
     - 243.75
     - 237.50
     - 9679.7
     - 9568.8
     - 103.31
   * - ff, 1.32 V, -40 C
     - 128.7
     - 118.1
     - 3827.4
     - 3794.0
     - 50.0
     - 53.2
     - 87.50
     - 81.25
     - 4043.6
     - 3993.4
     - 247.30
   * - sf, 1.20 V, 27 C
     - 187.1
     - 171.9
     - 5660.1
     - 5614.4
     - 67.0
     - 75.9
     - 143.75
     - 131.25
     - 5990.9
     - 5917.6
     - 166.92
   * - fs, 1.20 V, 27 C
     - 194.6
     - 169.7
     - 5940.4
     - 5870.4
     - 81.7
     - 68.7
     - 137.50
     - 150.00
     - 6272.5
     - 6190.1
     - 159.43

5 Liberty comparison
====================

The chain delay is compared with the sum of the kit's Liberty delays for the same cells, at the three conditions that the kit's Liberty files cover, by ``tclsh bench/path/libcompare.tcl``. Each gate's load is the input capacitance of the next gate's path input (or the capturing D) and of the load inverter, and its input slew is the Liberty transition of the gate before, starting from the Liberty transition of the launching flip-flop's Q at the bench's clock ramp. Where the library splits an arc by a condition (the xor2 A input), the arc whose condition holds for the tied inputs is taken, and each arc's sense is held to the one in ``chain.tcl``. The simulated gate delays are read from the node crossings of a path run at the Liberty condition.

The table below gives the chain delays of that run. The gate spread is the root mean square of ln(simulated / Liberty) over all 118 gate delays, as measured and with the rising and falling launches swapped.

.. list-table::
   :header-rows: 1

   * - Liberty condition
     - Launch
     - Simulated (ps)
     - Liberty (ps)
     - Ratio
     - Gate spread, as measured
     - Gate spread, swapped
   * - typical, 1.20 V, 25 C
     - rise
     - 5801.8
     - 5280.6
     - 1.099
     - 0.104
     - 0.331
   * - typical, 1.20 V, 25 C
     - fall
     - 5743.9
     - 5260.8
     - 1.092
     -
     -
   * - slow, 1.08 V, 125 C
     - rise
     - 9141.8
     - 8330.7
     - 1.097
     - 0.100
     - 0.324
   * - slow, 1.08 V, 125 C
     - fall
     - 9065.8
     - 8300.5
     - 1.092
     -
     -
   * - fast, 1.32 V, -40 C
     - rise
     - 3827.4
     - 3460.4
     - 1.106
     - 0.111
     - 0.334
   * - fast, 1.32 V, -40 C
     - fall
     - 3794.0
     - 3446.2
     - 1.101
     -
     -

The transistor-level chain is 9 % to 11 % slower than Liberty at every condition, so a path timed from Liberty alone would read about 9 % faster than f_path. The command fails when either chain ratio lies more than 15 % from 1, which a factor of two cannot pass. The rising and falling chain sums differ by only 1 %, because most edges alternate, so a swapped edge is caught gate by gate instead: with the launches swapped, the spread is three times larger, and the command fails unless the edges as measured fit better than swapped. ``tests/libcompare.test`` covers a chain just inside and just past 15 % on each edge, a factor of two, swapped edges with equal sums, a garbled delay, a missing gate and a sense that disagrees with the library.

At tt the flip-flop was also held to the typical Liberty tables at the bench's slews, outside the command: clock-to-Q is 200.4 ps (rising Q) and 182.2 ps (falling Q) in Liberty against 191.3 ps and 170.3 ps here, and setup is 128.7 ps (rising data) and 131.5 ps (falling data) against 137.50 ps for both, whose brackets start at 131.25 ps.

6 Command
=========

``bench/path/fpath.tcl`` is run by ``tclsh`` from the project root, either by ``signoff`` as a command bench or by hand. It takes the condition from the variables that ``signoff`` sets, and options override them.

.. list-table::
   :header-rows: 1

   * - Variable
     - Option
     - Use
   * - SIGNOFF_CORNER
     - ``-corner``
     - corner name, for the printout
   * - SIGNOFF_PROCESS
     - ``-process``
     - tt, ss, ff, sf or fs (defaults to the corner name)
   * - SIGNOFF_VDD
     - ``-vdd``
     - supply in V
   * - SIGNOFF_TEMP
     - ``-temp``
     - temperature in C
   * - SIGNOFF_DIR
     - ``-dir``
     - run folder (default ``build/path/PROCESS_VDD_TEMP``, for example ``build/path/ff_1p32_m40c``)
   * - SIGNOFF_HEADER
     - ``-header``
     - model file to include in place of the command's own model lines
   * -
     - ``-depth``
     - chain depth in place of the one in ``chain.tcl``
   * -
     - ``-all``
     - every corner of the specification at 1.08, 1.14, 1.20, 1.26 and 1.32 V, one line each

Without a header, the decks load ``cornerMOSlv.lib`` at the section of the process (``mos_tt`` and so on) and set the temperature and supply themselves. The command writes a ``.spiceinit`` into its run folder with the kit's PSP OSDI models and one thread, and points ngspice at it, so nothing in HOME is read. With ``-all``, each condition runs in its own tclsh and folder under ``build/path/``, two at a time, so that no more than two ngspice processes run at once. A header is refused with ``-all``, because it holds a single corner.

For one condition, the figures below are printed as ``name = value``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tcq_rise_ps, tcq_fall_ps
     - clock-to-Q of the rising and falling launch
   * - chain_rise_ps, chain_fall_ps
     - chain delay of the rising and falling launch
   * - launch_rise_ps, launch_fall_ps
     - sum of clock-to-Q, chain delay and arriving setup for each launch
   * - slew_rise_ps, slew_fall_ps
     - 20 % to 80 % time of the rising and falling chain output, used for the data edge of the setup runs
   * - setup_rise_ps, setup_fall_ps
     - setup for rising and falling data
   * - period_ps
     - larger of the two sums
   * - f_path_mhz
     - inverse of the period, in MHz
   * - ngspice_runs, simulated_ns
     - runs and simulated time of the condition

The command exits non-zero, with a message naming the cause, when the standard-cell netlist or a cell in it is missing, ngspice exits with an error or prints one, a measure fails or is missing, a line cannot be parsed, a level check fails, the supply in a run differs from the one asked for, or a setup bisection does not converge. Each deck and its log stay in the run folder.

The parsing, pass criterion, bisection and arithmetic are covered by ``tests/path.test`` on the ngspice excerpts in ``tests/cases/path/``, without running ngspice. A full run at tt takes about 55 s, which is too long for the test suite.

==============================
Nonaring critical-path replica
==============================

1 Path
======

The critical-path replica is a register-to-register path built at transistor level from the kit's sg13g2_stdcell SPICE netlists, which are read from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` at run time. A launching sg13g2_dfrbp_1 drives a chain of 50 gates, and the chain output is the D input of a capturing sg13g2_dfrbp_1. Both flip-flops share one clock, and RESET_B is held high. Every gate output also drives the input of an sg13g2_inv_1 whose output is left open, so that each stage carries one extra gate load. The launching flip-flop's Q drives the first gate only.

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

The 50 gates hold 30 inverting gates, so a rising Q reaches the capturing flip-flop as rising data. The chain is described once, in ``bench/path/chain.tcl`` (the pattern, each cell's path input, output and tied inputs, and the depth), so that the Liberty comparison can read the same description.

2 Maximum frequency
===================

The maximum frequency of the path, f_path, follows case C-3 of the design review table. For the rising and for the falling launched edge, the clock-to-Q, the chain delay and the setup of the data edge that arrives at the capturing flip-flop are added. The larger of the two sums is the period, and f_path is its inverse.

Clock-to-Q and both chain delays come from one transient of the whole path, in which the launching flip-flop launches a rising edge and then a falling edge. Delays are taken from 50 % to 50 %, clock-to-Q from CLK to Q, and the chain delay from Q to the chain output. The clock is a linear ramp of 50 ps (0 to 100 %). Each launched edge is given a window of 1 ns plus 0.2 ns per gate (11 ns at 50 gates), which holds the chain at ss, 1.08 V, 125 C with about 3 ns to spare. The run fails if Q or the chain output is not beyond 0.1 VDD or 0.9 VDD, as expected, before each clock edge and at the end. The slave latch of the launching flip-flop is bistable at the operating point, so Q is steered low with a nodeset and then checked before the first edge.

Setup is bisected on a lone sg13g2_dfrbp_1, for rising and for falling data in the same runs. Setup is the time from the 50 % point of D to the 50 % point of the clock edge under test. D is a linear ramp with the 20 % to 80 % time of the chain output's edge of the same direction, read from the path run of the same condition (41.6 ps rising and 46.2 ps falling at tt, 1.2 V, 27 C). A run passes when all three conditions below hold:

- clock-to-Q triggers on the clock edge under test,
- clock-to-Q is at most 1.10 times that of a reference run with 900 ps of setup,
- Q is above 0.9 VDD (rising data) or below 0.1 VDD (falling data) 0.8 ns after the clock edge.

The bracket runs from 0 to 400 ps and is halved six times, which leaves 6.25 ps. The passing end is kept, so setup is overstated by at most 6.25 ps and f_path is understated by at most about 0.1 %. Both ends of the final bracket must have been seen to fail and to pass, or the bisection has not converged and the command fails.

When the chain had 59 gates and ended in an a21oi, its output edge took 74.5 ps (20 % to 80 %) at tt, and a sharp data edge of 30 ps gave a setup 12.5 ps shorter (125.00 ps for both polarities). The setup bisected apart from the project for case C-3 (118.0 and 118.5 ps at tt, 203.9 and 194.4 ps at ss) lies inside the brackets of the sharp edge or less than 3 ps below them. The chain of 50 gates ends in a mux2, whose edge is nearly as sharp as that.

Every run uses one ngspice thread and a fixed step (5 ps for the path, 1 ps for setup). A path run plus seven setup runs make one condition, with 39.7 ns of simulated time.

3 Chain depth
=============

The depth was first set at 59 gates from the tri-state inverter bench (Nonaring cell sheet, section 4.1), before the delay cell existed. At 203.6 ps per delay-cell-loaded stage (tt, 1.2 V, 27 C, extracted, in the CI run at commit d85858c) the middle of the Length range was 164.4 MHz, and 59 gates gave 163.04 MHz.

It was then set again from the extracted delay-cell ring with the sensitive tri-state of the sensitivity study (Nonaring cell sheet, section 4.2). At 177.1 ps per nominal cell at tt, 1.2 V, 27 C, the TRO runs near 297 MHz at Length 0 (8 cells and the start-up NAND as 1.5 cell delays, period 2 x 9.5 x 177.1 ps) and near 120 MHz at Length 7 (2 x 23.5 x 177.1 ps), with a geometric middle of 189 MHz. The depths nearest that middle give the frequencies below at tt, 1.2 V, 27 C, from ``tclsh bench/path/fpath.tcl -process tt -vdd 1.2 -temp 27 -depth N``.

.. list-table::
   :header-rows: 1

   * - Depth
     - f_path (MHz)
   * - 49
     - 194.51
   * - 50
     - 190.08
   * - 51
     - 187.62

A depth of 50 gates was chosen, 0.6 % above the middle. By the same estimate, a path at 250 MHz would sit near Length 0 and leave almost no codes to calibrate the TRO below it (design review finding DR-5). The depth is the single variable ``depth`` in ``bench/path/chain.tcl``, and it is still 50 gates, so every figure of section 4 is for 50 gates.

The middle of the Length range is no longer the rule. The revised plan (sections 4.3, 4.5 and 5) sets the depth so that every process corner calibrates at Length 4 or above, where one Sensitivity step moves the loop's S by little enough to follow the path (design review finding DR-10), with Length 7 still below the path at the corner's slowest supply and temperature. The depth is set first from the schematic TRO and again from the extracted TRO, and the calibration follows the final depth. The extracted TRO now exists (Nonaring cell sheet, section 7.5), and at 50 gates the path lies between its Length 0 and 1 at Sensitivity 0 at every corner (section 7.3 there); the depth is not changed here (``nonaring:study:calibration`` in ``signoff/pending``). What follows is an estimate from the schematic loop of the Nonaring sensitive delay cell study (section 12.2), which has the chosen 0.41 um sensitive tri-state and the TRO's eleven pairs but ideal code sources, no decoders and no output buffer.

At 50 gates the path is far too fast for that rule. The table gives, at each corner's own temperature, f_path at 50 gates (section 4), f_path at 112 gates (``tclsh bench/path/fpath.tcl -process P -vdd V -temp T -depth 112``, ten runs, one each) and the loop at Length 4 and 7 with Sensitivity 0 and 7 (``tclsh bench/loop/loop_sensitivity.tcl report long_l041``), all in MHz.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Path, 50 gates
     - Path, 112 gates
     - Loop, Length 4, Sensitivity 0
     - Loop, Length 4, Sensitivity 7
     - Loop, Length 7, Sensitivity 0
     - Loop, Length 7, Sensitivity 7
   * - tt, 1.08 V, 27 C
     - 149.99
     - 69.39
     - 113.59
     - 75.30
     - 84.18
     - 61.11
   * - tt, 1.32 V, 27 C
     - 229.49
     - 106.05
     - 176.02
     - 108.05
     - 130.48
     - 88.95
   * - ss, 1.08 V, 125 C
     - 120.47
     - 55.74
     - 89.48
     - 56.48
     - 66.26
     - 46.23
   * - ss, 1.32 V, 125 C
     - 182.12
     - 84.20
     - 137.66
     - 80.81
     - 101.99
     - 67.02
   * - ff, 1.08 V, -40 C
     - 189.28
     - 87.62
     - 143.12
     - 97.94
     - 106.12
     - 79.05
   * - ff, 1.32 V, -40 C
     - 288.13
     - 133.27
     - 220.01
     - 138.43
     - 163.19
     - 113.51
   * - sf, 1.08 V, 27 C
     - 153.43
     - 71.04
     - 114.40
     - 75.05
     - 84.79
     - 61.04
   * - sf, 1.32 V, 27 C
     - 235.02
     - 108.66
     - 178.40
     - 107.74
     - 132.28
     - 88.97
   * - fs, 1.08 V, 27 C
     - 146.36
     - 67.65
     - 112.13
     - 75.21
     - 83.08
     - 60.90
   * - fs, 1.32 V, 27 C
     - 225.08
     - 103.95
     - 173.71
     - 108.29
     - 128.75
     - 88.90

At 50 gates even Length 4 at Sensitivity 0, the fastest code at Length 4, runs 23 to 26 % below the path at every corner and supply, so the calibration would pick a code below Length 4.

The depth was estimated as follows. The slowest code below Length 4 is Length 3 at Sensitivity 7; from the loop runs, with every cell counted as one delay, the NAND as 1.5 and each sensitive cell as r delays, its frequency is that of Length 4 at Sensitivity 7 times (3.5 + 14r) / (1.5 + 14r), with r taken from Length 7 at Sensitivity 0 and 7 as ((f0 / f7) x 23.5 - 9.5) / 14. For the calibration to land at Length 4 or above, the path must lie below that code at one supply at least (so that no Length 3 code holds at every supply), and above Length 7 at Sensitivity 7 at every supply. The path's period was taken as a fixed part plus one gate delay per gate, both from the runs at 50 and 100 gates at tt (1.08 V: 0.388 ns and 125.6 ps per gate, 1.32 V: 0.245 ns and 82.2 ps), with the fixed part scaled by the same share at the other corners. This gives a depth of at least 102 gates (set by ss) and at most 124 gates (set by ff at 1.08 V), with 112 near the middle. The same model puts the path of 112 gates at tt, 1.08 V at 69.2 MHz, against 69.39 MHz simulated.

At 112 gates, the table shows what the estimate intends: Length 7 at Sensitivity 7 lies 10 to 20 % below the path at every corner and supply, Length 4 at Sensitivity 7 lies above the path at 1.08 V at every corner, and the first Length 7 code below the path is Sensitivity 3 to 5. Its S is 1.719 (ss) to 1.790 /V (fs), 0.003 to 0.006 /V below the 50-gate figures, and the nearest loop code stays within 0.027 /V of it at Length 4 and 7 at every corner.

This is an estimate, not the depth. It covers each corner's own temperature only, while the calibration holds one code over -40, 27 and 125 C, and the loop has neither the decoders' and buffer's loads nor extracted wiring, which slow the TRO and move the window to more gates. The depth is set from the schematic TRO once it exists, then again from the extracted TRO, and the table of section 4 is made again at that depth.

4 Figures
=========

The table below gives f_path in MHz at every corner of the specification and every supply. It was made with ``tclsh bench/path/fpath.tcl -all`` on the schematic of section 1, in 200 ngspice runs with 992.5 ns of simulated time in all, two runs at a time, in 14.6 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V
     - 1.14 V
     - 1.20 V
     - 1.26 V
     - 1.32 V
   * - tt, 27 C
     - 149.99
     - 170.05
     - 190.08
     - 209.85
     - 229.49
   * - ss, 125 C
     - 120.47
     - 136.07
     - 151.50
     - 166.86
     - 182.12
   * - ff, -40 C
     - 189.28
     - 214.12
     - 239.17
     - 263.51
     - 288.13
   * - sf, 27 C
     - 153.43
     - 174.01
     - 194.51
     - 214.97
     - 235.02
   * - fs, 27 C
     - 146.36
     - 166.09
     - 185.94
     - 205.56
     - 225.08

The parts at the nominal condition of each corner are listed below, in ps. Each launch is the sum of its clock-to-Q, its chain delay and the setup of the data it brings to the capturing flip-flop. The rising launch sets the period at every corner.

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
     - 4944.7
     - 4901.8
     - 41.6
     - 46.2
     - 125.00
     - 131.25
     - 5261.0
     - 5203.4
     - 190.08
   * - ss, 1.08 V, 125 C
     - 294.1
     - 265.5
     - 7788.1
     - 7732.3
     - 57.0
     - 71.0
     - 218.75
     - 218.75
     - 8301.0
     - 8216.5
     - 120.47
   * - ff, 1.32 V, -40 C
     - 128.7
     - 118.1
     - 3260.7
     - 3235.9
     - 29.6
     - 32.9
     - 81.25
     - 75.00
     - 3470.6
     - 3429.0
     - 288.13
   * - sf, 1.20 V, 27 C
     - 187.1
     - 172.0
     - 4822.9
     - 4789.2
     - 36.4
     - 47.0
     - 131.25
     - 118.75
     - 5141.2
     - 5079.9
     - 194.51
   * - fs, 1.20 V, 27 C
     - 194.6
     - 169.7
     - 5058.6
     - 5005.1
     - 45.6
     - 44.9
     - 125.00
     - 137.50
     - 5378.2
     - 5312.3
     - 185.94

5 Liberty comparison
====================

The chain delay is compared with the sum of the kit's Liberty delays for the same cells, at the three conditions that the kit's Liberty files cover, by ``tclsh bench/path/libcompare.tcl``. Each gate's load is the input capacitance of the next gate's path input (or the capturing D) and of the load inverter. For a max-delay path, static timing takes a pin's load from the upper end of its ``rise_capacitance_range`` or ``fall_capacitance_range``, by the direction of the edge at that pin, where the library gives them, and otherwise from ``rise_capacitance`` or ``fall_capacitance``, and otherwise from ``capacitance``. The main figure uses those loads; the nominal pin capacitances are kept as a second column. Each gate's input slew is the Liberty transition of the gate before, starting from the Liberty transition of the launching flip-flop's Q at the bench's clock ramp. Where the library splits an arc by a condition (the xor2 A input), the arc whose condition holds for the tied inputs is taken, and each arc's sense is held to the one in ``chain.tcl``. The simulated gate delays are read from the node crossings of a path run at the Liberty condition.

The table below gives the chain delays of one run of ``tclsh bench/path/libcompare.tcl`` for the three conditions. The gate spread is the root mean square of ln(simulated / Liberty, range loads) over all 100 gate delays, as measured and with the rising and falling launches swapped.

.. list-table::
   :header-rows: 1

   * - Liberty condition
     - Launch
     - Simulated (ps)
     - Liberty, range loads (ps)
     - Ratio
     - Liberty, nominal loads (ps)
     - Ratio, nominal loads
     - Gate spread, as measured
     - Gate spread, swapped
   * - typical, 1.20 V, 25 C
     - rise
     - 4942.2
     - 4758.9
     - 1.039
     - 4497.5
     - 1.099
     - 0.057
     - 0.318
   * - typical, 1.20 V, 25 C
     - fall
     - 4898.8
     - 4756.2
     - 1.030
     - 4491.8
     - 1.091
     -
     -
   * - slow, 1.08 V, 125 C
     - rise
     - 7788.2
     - 7461.9
     - 1.044
     - 7096.8
     - 1.097
     - 0.057
     - 0.313
   * - slow, 1.08 V, 125 C
     - fall
     - 7732.3
     - 7456.8
     - 1.037
     - 7086.5
     - 1.091
     -
     -
   * - fast, 1.32 V, -40 C
     - rise
     - 3260.7
     - 3136.7
     - 1.040
     - 2944.2
     - 1.107
     - 0.066
     - 0.319
   * - fast, 1.32 V, -40 C
     - fall
     - 3235.9
     - 3136.3
     - 1.032
     - 2942.5
     - 1.100
     -
     -

With the range loads, the transistor-level chain is 3.0 % to 4.4 % slower than Liberty at every condition, so a path timed from Liberty alone would read about 4 % faster than f_path. The nominal pin capacitances understate the load and give 9 % to 11 %; the range loads add 5 % to 7 % to the Liberty sum. The command fails when either chain ratio (range loads) lies more than 15 % from 1, which a factor of two cannot pass. The rising and falling chain sums differ by only 1 %, because most edges alternate, so a swapped edge is caught gate by gate instead: with the launches swapped, the spread is five times larger, and the command fails unless the edges as measured fit better than swapped. ``tests/libcompare.test`` covers a chain just inside and just past 15 % on each edge, a factor of two, swapped edges with equal sums, a garbled delay, a missing gate, a sense that disagrees with the library, loads taken by edge from a pin whose rising and falling ranges differ in both orders of the two edges, and a hand look-up with range and nominal loads; ``tests/liberty.test`` covers a pin with ranges, one with edge values only, one with neither, a range of one value and a garbled range.

At tt the flip-flop was also held to the typical Liberty tables at the bench's slews, outside the command, while the chain had 59 gates: clock-to-Q is 200.4 ps (rising Q) and 182.2 ps (falling Q) in Liberty against 191.3 ps and 170.3 ps here, and setup is 128.7 ps (rising data) and 131.5 ps (falling data) against 137.50 ps for both, whose brackets start at 131.25 ps.

6 Command
=========

``bench/path/fpath.tcl`` is run by ``tclsh`` from the project root, either by ``signoff`` as a command bench or from a shell. It takes the condition from the variables that ``signoff`` sets, and options override them.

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

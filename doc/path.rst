==============================
Nonaring critical-path replica
==============================

1 Path
======

The critical-path replica is a register-to-register path built at transistor level from the kit's sg13g2_stdcell SPICE netlists, which are read from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` at run time. A launching sg13g2_dfrbp_1 drives a chain of 138 gates, and the chain output is the D input of a capturing sg13g2_dfrbp_1. Both flip-flops share one clock, and RESET_B is held high. Every gate output also drives the input of an sg13g2_inv_1 whose output is left open, so that each stage carries one extra gate load. The launching flip-flop's Q drives the first gate only.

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

The 138 gates are 27 whole repeats of the pattern and a nand2, a nor2 and an xor2. They hold 83 inverting gates, so a rising Q reaches the capturing flip-flop as falling data. The chain is described once, in ``bench/path/chain.tcl`` (the pattern, each cell's path input, output and tied inputs, and the depth), so that the Liberty and OpenSTA comparisons read the same description.

2 Maximum frequency
===================

The maximum frequency of the path, f_path, follows case C-3 of the design review table. For the rising and for the falling launched edge, the clock-to-Q, the chain delay and the setup of the data edge that arrives at the capturing flip-flop are added. The larger of the two sums is the period, and f_path is its inverse.

Clock-to-Q and both chain delays come from one transient of the whole path, in which the launching flip-flop launches a rising edge and then a falling edge. Delays are taken from 50 % to 50 %, clock-to-Q from CLK to Q, and the chain delay from Q to the chain output. The clock is a linear ramp of 50 ps (0 to 100 %). Each launched edge is given a window of 1 ns plus 0.2 ns per gate (28.6 ns at 138 gates), which holds clock-to-Q and the chain at the slowest condition (ss, 1.08 V, -40 C, 22.19 ns for the rising launch in the path table's run) with 6.41 ns to spare. The run fails if Q or the chain output is not beyond 0.1 VDD or 0.9 VDD, as expected, before each clock edge and at the end. The slave latch of the launching flip-flop is bistable at the operating point, so Q is steered low with a nodeset and then checked before the first edge.

Setup is bisected on a lone sg13g2_dfrbp_1, for rising and for falling data in the same runs. Setup is the time from the 50 % point of D to the 50 % point of the clock edge under test. D is a linear ramp with the 20 % to 80 % time of the chain output's edge of the same direction, read from the path run of the same condition (75.97 ps rising and 35.68 ps falling at tt, 1.2 V, 27 C). A run passes when all three conditions below hold:

- clock-to-Q triggers on the clock edge under test,
- clock-to-Q is at most 1.10 times that of a reference run with 900 ps of setup,
- Q is above 0.9 VDD (rising data) or below 0.1 VDD (falling data) 0.8 ns after the clock edge.

The bracket runs from 0 to 400 ps and is halved six times, which leaves 6.25 ps. The passing end is kept, so setup is overstated by at most 6.25 ps and f_path is understated by at most about 0.1 %. Both ends of the final bracket must have been seen to fail and to pass, or the bisection has not converged and the command fails.

When the chain had 59 gates and ended in an a21oi, its output edge took 74.5 ps (20 % to 80 %) at tt, and a sharp data edge of 30 ps gave a setup 12.5 ps shorter (125.00 ps for both polarities). The setup bisected apart from the project for case C-3 (118.0 and 118.5 ps at tt, 203.9 and 194.4 ps at ss) lies inside the brackets of the sharp edge or less than 3 ps below them. The chain of 138 gates ends in an xor2, whose falling edge (35.68 ps at tt, 1.2 V, 27 C) is the one that sets the period, because a rising launch arrives as falling data.

Every run uses one ngspice thread and a fixed step (5 ps for the path, 1 ps for setup). A path run plus seven setup runs make one condition, with 74.9 ns of simulated time (57.4 ns of it in the path run). At 138 gates the path run took 183 to 229 s, and a whole condition 197 to 242 s, in the path table's run of section 4, with eight runs at a time on eight cores.

3 Chain depth
=============

The depth is set so that every process corner calibrates at Length 4 or above, where one Sensitivity step moves the loop's S by little enough to follow the path (design review finding DR-10), and so that some code can always calibrate (Nonaring architecture, sections 4.3, 4.5 and 5). On the extracted TRO, with every frequency at the accurate step of section 7, both rules below must hold at every process corner over 1.08 to 1.32 V and -40, 27 and 125 C:

- Length 3 at Sensitivity 7, the slowest code below Length 4, runs above the path at one condition at least, so that no code below Length 4 stays below the path at every condition,
- Length 7 at Sensitivity 7, the slowest code, runs at least 1 % below the path at every condition.

The depth is 138 gates, the variable ``depth`` in ``bench/path/chain.tcl``.

3.1 Margins
-----------

The table below gives, for each corner, the greatest f_tro / f_path - 1 of each code over the corner's 15 conditions, and where it lies. It is the output of ``tclsh bench/path/depth.tcl`` on the committed path table (section 4) and the committed TRO figures, ``bench/path/tro_codes.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length 3, Sensitivity 7: greatest (%)
     - at
     - Length 7, Sensitivity 7: greatest (%)
     - at
   * - tt
     - +21.95
     - 1.08 V, -40 C
     - -11.96
     - 1.08 V, -40 C
   * - ss
     - +26.37
     - 1.08 V, -40 C
     - -10.16
     - 1.08 V, -40 C
   * - ff
     - +15.38
     - 1.08 V, -40 C
     - -15.12
     - 1.08 V, -40 C
   * - sf
     - +18.53
     - 1.08 V, -40 C
     - -14.07
     - 1.08 V, -40 C
   * - fs
     - +24.90
     - 1.08 V, -40 C
     - -10.18
     - 1.08 V, -40 C

Both rules hold at every corner. Length 3 at Sensitivity 7 runs 15.38 % or more above the path at one condition (least at ff), and Length 7 at Sensitivity 7 runs 10.16 % or more below it at every condition (least clear at ss). At every corner both codes reach their greatest f_tro / f_path at 1.08 V and -40 C. The command reports only the greatest ratio of each code, so the least ratios and where they lie are not given here.

``make path-depth``, which CI runs after ``signoff``, runs the same command, so a new path table or new TRO figures that break either rule fail it. The TRO figures carry the checksum of the extracted netlist they were run on, and the command fails when ``signoff`` extracts another one.

3.2 Choice
----------

The depth was chosen from the three sweeps below, all at the committed netlist and commands of this document.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Run time (s)
   * - ``tclsh bench/path/table.tcl write -depth 50 -jobs 3 -out build/path/trial50.csv``
     - 600 (75 conditions)
     - 4,156
   * - ``tclsh bench/tro/sweep.tcl -codes "3 7 7 7" -jobs 5 -out bench/path/tro_codes.csv``
     - 150
     - 12,827
   * - ``tclsh bench/tro/sweep.tcl -codes "5 0 5 7 6 0 6 7" -processes tt -jobs 3 -out build/tro/tt_aim.csv``
     - 60
     - 4,494

The path at another depth was predicted for each condition from its 50-gate run. Each launch keeps its clock-to-Q and chain delay, adds the mean gate delay of gates 11 to 50 on that launch (eight whole repeats of the pattern) for every gate past 50, and takes the setup of the data edge that arrives at the new depth. By that prediction, the Length 3 rule holds from 119 gates (ff, +0.01 % at 1.08 V, -40 C) and the Length 7 rule up to 152 gates (ss, -1.25 % at 1.08 V, -40 C).

Within that window, the depth was placed where tt would calibrate at Length 5 or 6. At 138 gates the prediction puts tt's Length 5 at Sensitivity 7 1.20 % above the path at 1.08 V, -40 C, and Length 6 at Sensitivity 7 6.55 % below it at every condition, while Length 6 at Sensitivity 0 runs 24.28 % above it at 1.32 V, 27 C. The fastest code that stays below the path at tt is therefore at Length 6, at a Sensitivity between 1 and 7; the calibration picks it. The calibration chose (6, 5) at tt, and Length 5 at Sensitivity 7 ran 1.137 % above the path at 1.08 V, -40 C (Nonaring TRO calibration, sections 4 and 6.3). Every other corner then has its Length 7 rule 10.1 % or more clear and its Length 3 rule 15.5 % or more clear by the prediction. The prediction was a calculation on the 50-gate table that is not among the project's commands, and neither it nor the 50-gate table was kept. It gave 71.49 MHz at tt, 1.2 V, 27 C, against 71.54 MHz in the path table (0.08 % low); the other 74 conditions were not compared with it. The margins of section 3.1 come from the path table itself, not from the prediction.

3.3 Earlier depths
------------------

The depth was first 59 gates, from the tri-state inverter bench before the delay cell existed (Nonaring cell sheet, section 4.1), and then 50 gates, near the geometric middle of the Length range of the extracted delay-cell ring (section 4.2 there). Both aimed the path at the middle of the Length range, so that the path at 250 MHz would not sit near Length 0 (design review finding DR-5). At 50 gates the path lies between the extracted TRO's Length 0 and 1 at Sensitivity 0 at every corner (Nonaring cell sheet, section 7.3), so almost every code would calibrate below Length 4. The 50-gate table of section 3.2 gives f_path of 190.08 MHz at tt, 1.2 V, 27 C, 120.47 MHz at ss, 1.08 V, 125 C, 288.13 MHz at ff, 1.32 V, -40 C, and 194.51 and 185.94 MHz at sf and fs, 1.2 V, 27 C.

An estimate from the schematic loop of the Nonaring sensitive delay cell study (section 12.2), with ideal code sources, no decoders and no output buffer, put the depth between 102 and 124 gates, with 112 in the middle, at each corner's own temperature. The extracted TRO, with its wiring, decoders and buffer, runs 22.5 to 26.8 % slower than the schematic in the short form (Nonaring cell sheet, section 7.5), which pushes the window up, and the rules above hold over -40, 27 and 125 C at every corner, which the estimate did not cover.

4 Path table
============

``bench/path/table.csv`` holds f_path at the five process corners, at 1.08, 1.14, 1.20, 1.26 and 1.32 V and at -40, 27 and 125 C, 75 conditions at the depth of ``chain.tcl``. The calibration and the track bench read f_path from it, so CI does not run the path at every condition. It is written by ``tclsh bench/path/table.tcl write -jobs 8``, which runs each condition in its own tclsh and folder under ``build/path/d138/``, eight at a time, and it is never edited by hand.

The table below lists the least and greatest f_path of each corner, in MHz, from the committed table. It was made in 600 ngspice runs with 5,617.5 ns of simulated time and 16,386 s of run time, in 2,158 s (36.0 minutes) with eight runs at a time on the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least f_path (MHz), at 1.08 V, -40 C
     - Greatest f_path (MHz), at 1.32 V, -40 C
   * - tt
     - 55.98
     - 89.28
   * - ss
     - 44.62
     - 75.33
   * - ff
     - 71.45
     - 108.55
   * - sf
     - 57.34
     - 91.51
   * - fs
     - 54.82
     - 87.89

Every corner is slowest at 1.08 V and -40 C, and fastest at 1.32 V and -40 C: at every corner the path speeds up as it warms at 1.08 V and slows as it warms from 1.14 V up. The rising launch sets the period at every condition but ff, 1.32 V, 125 C, where the falling launch is 0.44 ps longer (9,999.84 against 9,999.40 ps). At tt, 1.2 V, 27 C the parts are, in ps: clock-to-Q 191.31 (rising Q) and 170.22 (falling Q), chain 13,661.06 and 13,545.95, setup 125.00 (falling data) and 143.75 (rising data), launches 13,977.37 and 13,859.92, so f_path is 71.54 MHz.

4.1 Header
----------

The header names the command that wrote the table and the depth, and carries the SHA-256 of every input that sets the figures, listed below. Kit files are named by their path under ``$PDK_ROOT/ihp-sg13g2``. The checksums are taken with coreutils' ``sha256sum`` through ``bench/digest.tcl``, which the TRO sweep's cache keys and ``depth.tcl``'s netlist check share, and which ``tests/digest.test`` holds to the FIPS 180-2 digest of "abc".

.. list-table::
   :header-rows: 1

   * - Input
     - Contents
   * - ``kit/libs.tech/ngspice/models/cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib``, ``sg13g2_moslv_parm.lib``
     - the MOS corner sections and the model cards they include
   * - ``kit/libs.tech/ngspice/osdi/*.osdi``
     - the four compiled models that every run loads (psp103, psp103_nqs, r3_cmc, mosvar)
   * - ``kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``
     - the standard-cell netlists
   * - ``bench/path/fpath.tcl``, ``chain.tcl``, ``decks.tcl``, ``setup.tcl``, ``ngspice.tcl``
     - the path's settings, chain, decks, setup bisection and ngspice runs
   * - ``chain``
     - the depth, the gate list in order, the load cell and the flip-flop, as text
   * - ``ngspice``
     - the version line that ``ngspice -v`` prints

The columns are the condition (process, vdd_v, temp_c), f_path_mhz (1e6 / period_ps, to four decimals), period_ps, the two launch sums and the two setups in ps, and the runs and simulated ns of the condition.

4.2 Check
---------

``make path-table``, which CI runs beside ``signoff``, runs ``tclsh bench/path/table.tcl check``. The check fails when the table is missing, when its header lacks the title, command or depth line or holds a line it cannot read, when a row has the wrong number of fields, a field that is not a number or an f_path that is not the inverse of its period, when a condition is missing or listed twice, when the depth differs from ``chain.tcl``, and when any checksum differs from the input found, or an input is missing from the header or not an input. It then runs tt, 1.20 V, 27 C again, and fails when that f_path differs from the table's by more than 0.02 % either way (design review finding DR-18). The run took 175 s of one core (``time make path-table`` on the otherwise idle machine, 71.5442 MHz against 71.5442 MHz in the table).

``tests/path_table.test`` covers the reader on the generated cases in ``tests/cases/path_table/`` (a good table, a missing point, a point listed twice, a short row, a garbled row, a garbled header line, no column line, an f_path that does not match its period, an empty table and no table), the checksums (the same inputs twice, another depth, a changed, missing and extra checksum, a missing input file and no kit), the row writer (f_path taken as 1e6 / period from the run's printed period, 0.01 ps, rather than from its printed f_path, 0.01 MHz and up to 0.011 % off, and a run without a readable period), and the whole check with the point's run replaced by a given f_path: 0.0201 % above and below the table fail, 0.0198 % above and below pass, a garbled and a zero figure fail, a copy of the project with one more line in ``decks.tcl`` fails before any run, and so does a hand-edited checksum. The last test reads the committed table and its checksums.

5 Liberty comparison
====================

The chain delay is compared with the sum of the kit's Liberty delays for the same cells, at the three conditions that the kit's Liberty files cover, by ``tclsh bench/path/libcompare.tcl``. Each gate's load is the input capacitance of the next gate's path input (or the capturing D) and of the load inverter. For a max-delay path, static timing takes a pin's load from the upper end of its ``rise_capacitance_range`` or ``fall_capacitance_range``, by the direction of the edge at that pin, where the library gives them, and otherwise from ``rise_capacitance`` or ``fall_capacitance``, and otherwise from ``capacitance``. The main figure uses those loads; the nominal pin capacitances are kept as a second column. Each gate's input slew is the Liberty transition of the gate before, starting from the Liberty transition of the launching flip-flop's Q at the bench's clock ramp. Where the library splits an arc by a condition (the xor2 A input), the arc whose condition holds for the tied inputs is taken, and each arc's sense is held to the one in ``chain.tcl``. The simulated gate delays are read from the node crossings of a path run at the Liberty condition.

The table below gives the chain delays of one run of ``tclsh bench/path/libcompare.tcl`` for the three conditions. The gate spread is the root mean square of ln(simulated / Liberty, range loads) over all 276 gate delays (138 gates, two launches), as measured and with the rising and falling launches swapped.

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
     - 13654.2
     - 13133.8
     - 1.040
     - 12407.4
     - 1.100
     - 0.055
     - 0.319
   * - typical, 1.20 V, 25 C
     - fall
     - 13537.5
     - 13106.3
     - 1.033
     - 12381.4
     - 1.093
     -
     -
   * - slow, 1.08 V, 125 C
     - rise
     - 21514.4
     - 20593.5
     - 1.045
     - 19577.3
     - 1.099
     - 0.055
     - 0.313
   * - slow, 1.08 V, 125 C
     - fall
     - 21380.1
     - 20548.2
     - 1.040
     - 19534.7
     - 1.094
     -
     -
   * - fast, 1.32 V, -40 C
     - rise
     - 9009.0
     - 8661.9
     - 1.040
     - 8127.5
     - 1.108
     - 0.063
     - 0.320
   * - fast, 1.32 V, -40 C
     - fall
     - 8937.5
     - 8640.3
     - 1.034
     - 8108.1
     - 1.102
     -
     -

With the range loads, the transistor-level chain is 3.3 % to 4.5 % slower than Liberty at every condition, so a path timed from Liberty alone would read about 4 % faster than f_path. The nominal pin capacitances understate the load and give 9 % to 11 %; the range loads add 5 % to 7 % to the Liberty sum. The command fails when either chain ratio (range loads) lies more than 15 % from 1, which a factor of two cannot pass. The rising and falling chain sums differ by only 1 %, because most edges alternate, so a swapped edge is caught gate by gate instead: with the launches swapped, the spread is five to six times larger, and the command fails unless the edges as measured fit better than swapped. ``tests/libcompare.test`` covers a chain just inside and just past 15 % on each edge, a factor of two, swapped edges with equal sums, a garbled delay, a missing gate, a sense that disagrees with the library, loads taken by edge from a pin whose rising and falling ranges differ in both orders of the two edges, and a hand look-up with range and nominal loads; ``tests/liberty.test`` covers a pin with ranges, one with edge values only, one with neither, a range of one value and a garbled range.

At tt the flip-flop was also held to the typical Liberty tables at the bench's slews, outside the command, while the chain had 59 gates: clock-to-Q is 200.4 ps (rising Q) and 182.2 ps (falling Q) in Liberty against 191.3 ps and 170.3 ps here, and setup is 128.7 ps (rising data) and 131.5 ps (falling data) against 137.50 ps for both, whose brackets start at 131.25 ps.

The Liberty sum loads the launching Q with the first gate and a load inverter, while the bench's Q drives the first gate only, so the sum's first gate sees a Q slew of 40.4 ps instead of 28.2 ps at the typical condition (found by the OpenSTA comparison below). Only the first of the 276 gate delays is affected, and the command was not changed for it.

5.1 OpenSTA
-----------

``tclsh bench/path/sta.tcl`` writes the chain of ``chain.tcl`` as a Verilog netlist, with the tied inputs as constants, and times it with OpenSTA on the kit's typical Liberty (1.20 V, 25 C). The clock is ideal, with a 30 ps transition (the bench's 50 ps ramp at the library's 20 % and 80 % thresholds). The minimum period is the check period less the worst setup slack, and both launches are reported. The table below compares it with ngspice at 138 gates (the path table's point at tt, 1.2 V, 27 C) and at 50 gates (``tclsh bench/path/fpath.tcl -process tt -vdd 1.2 -temp 27 -depth 50``), for the rising launch, which sets the period in both, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - OpenSTA, 138 gates
     - ngspice, 138 gates
     - OpenSTA, 50 gates
     - ngspice, 50 gates
   * - Clock-to-Q
     - 201.17
     - 191.31
     - 201.17
     - 191.31
   * - Chain
     - 13,344.37
     - 13,661.06
     - 4,834.78
     - 4,944.66
   * - Setup of the arriving data
     - 127.86
     - 125.00
     - 116.56
     - 125.00
   * - Period
     - 13,673.40
     - 13,977.37
     - 5,152.52
     - 5,260.97
   * - Frequency (MHz)
     - 73.13
     - 71.54
     - 194.08
     - 190.08

OpenSTA reads the path 2.2 % faster than ngspice at 138 gates and 2.1 % faster at 50 gates, and the chain carries nearly all of the difference. At 138 gates OpenSTA's chain is 1.6 % longer than the Liberty sum above (13,344.37 against 13,133.8 ps for the rising launch), because it gives each xor2 output the largest slew of all its A-to-X arcs, the one that the tied B input disables included, so the next gate sees a slower edge. The 25 C of the Liberty against the bench's 27 C moves the chain by about 0.05 %.

The command fails when sta, the Liberty file or a cell is missing, when the log holds an error or warning, when a report cannot be read or its figures do not add up, and when setup fails at the check period of 1 ns plus 0.2 ns per gate. ``tests/path_sta.test`` covers the Verilog of a three-gate chain against a hand-written netlist, a saved report, a garbled report, one without its slack line, an empty one and one whose figures do not close, an unknown Liberty name, a missing Liberty file and a missing sta, and a three-gate run with and without a cell that does not link.

6 Solver
========

Every deck of the path and of the TRO frequency runs with ``.option klu``. With ngspice's default sparse solver the ss models at -40 C give pivots so small that the matrix is reordered at every iteration, and Length 0, Sensitivity 0 of the TRO at ss, 1.08 V, -40 C took 1,157.6 s of core time against 54.3 s with KLU. The path of 50 gates at ss, 1.08 V, -40 C failed with the default solver (Transient op failed, timestep too small). KLU solves both.

Where both solvers run, they give the same figures to every printed digit, as the table below shows. The TRO runs are ``tclsh bench/tro/frequency.tcl`` at the code and condition given, once as committed and once with the solver line taken out. The path figure with the default solver is from the 50-gate table that this document held at commit 08c0927, made with the default solver at each corner's own temperature, and the KLU figure from the 50-gate table of section 3.2. All 25 conditions that both tables hold agree to the 0.01 MHz they print.

.. list-table::
   :header-rows: 1

   * - Run
     - Default solver
     - KLU
   * - TRO, Length 0, Sensitivity 0, tt, 1.2 V, 27 C (MHz)
     - 214.3650
     - 214.3650
   * - TRO, Length 7, Sensitivity 7, ss, 1.08 V, 125 C (MHz)
     - 34.7598
     - 34.7598
   * - TRO, Length 0, Sensitivity 0, ss, 1.08 V, -40 C (MHz)
     - 128.1526
     - 128.1526
   * - Path, 50 gates, tt, 1.2 V, 27 C (MHz)
     - 190.08
     - 190.08

KLU reports a singular matrix at the PSP noise node of a flip-flop device (``#NOI``) in the first Newton pass of some operating points, and at a floating enable node of an idle pair during the gmin stepping of some TRO operating points. ngspice then completes the operating point by gmin stepping. A log with a singular matrix is taken as failed unless a completed gmin or source stepping follows it.

7 TRO frequency at the accurate step
====================================

Every absolute TRO frequency that is set against the path is taken by ``bench/tro/frequency.tcl``: the depth of section 3 here, the calibration and the track bench (Nonaring TRO calibration), and the datasheet when it is built. It runs one code of the extracted TRO that ``signoff`` writes (``build/signoff/tro/netlists/tro.spice``, capacitance only) at one corner, supply and temperature, with CLK loaded by 30 fF.

Each deck first probes code (0, 0), once at a 200 ps cap over 30 ns and again at 1/50 of the period that the first run gives. The step cap of the code's own run is the second probe's Length 0 period divided by 205. The probe does not depend on the code, so every code at one condition runs at the same absolute cap, which never follows the code's own period (design review finding DR-16). The probe at 1/50 reads the Length 0 period up to 1.2 % long (4.71915 ns against 4.66494 ns for code (0, 0) at the cap it sets, tt, 1.2 V, 27 C, in the solver run of section 6), so the divisor of 205 keeps the cap at 1/200 of the converged period or below.

The code then runs from rest, with EN low at the operating point and rising at 0.2 ns. Its frequency is taken over one period between 50 % rising crossings of CLK after one settling period, and CLK must cross 90 % and 10 % of the supply after the measured period. The window holds 3.2 periods by an estimate from the code (each Length adds 0.25 and each sensitive pair 0.16 of the Length 0 period). A window with too few crossings is run once more at three times its length, and a second miss fails the run.

The table below compares the caps at Length 7, Sensitivity 7, ss, 1.08 V, 125 C, the calibrating code with the most stages at the slowest condition. The probe gave a Length 0 period of 7.72993 ns there. Each run is ``tclsh bench/tro/frequency.tcl -process ss -vdd 1.08 -temp 125 -length 7 -sensitivity 7 -div D``, pinned to a core of its own by ``taskset`` while the four ran at once beside three other ngspice runs on the eight-core machine. Core time is the user time of the tclsh and its ngspice, and every run simulated 153.32 ns, the probe included.

.. list-table::
   :header-rows: 1

   * - Cap
     - Cap (ps)
     - f_tro (MHz)
     - Against 1/800
     - Core time (s)
   * - 1/25 of the Length 0 period (the short form's cap)
     - 309.197
     - 34.0834
     - -1.974 %
     - 42.9
   * - 1/50
     - 154.599
     - 34.6057
     - -0.472 %
     - 44.4
   * - (4 f(1/50) - f(1/25)) / 3
     -
     - 34.7798
     - +0.029 %
     - 87.3
   * - 1/205 (the accurate step)
     - 37.707
     - 34.7598
     - -0.029 %
     - 84.7
   * - 1/800
     - 9.662
     - 34.7698
     -
     - 233.1

Both methods lie within 0.1 % of the run at 1/800. The single run at 1/205 costs 84.7 s against 87.3 s for the two runs of the extrapolation, so it is the accurate step. At this code it costs twice the run at the short form's cap in the same deck. The sweeps of section 3 took 61 to 103 s a run at Length 3 and 7 with Sensitivity 7, six runs at a time.

8 Commands
==========

Every command is run by ``tclsh`` from the project root. Each ngspice run has its own folder under ``build/`` with a ``.spiceinit`` that loads the kit's OSDI models and sets one thread, so nothing in HOME is read, and each deck and its log stay there.

.. list-table::
   :header-rows: 1

   * - Command
     - Use
   * - ``bench/path/fpath.tcl``
     - f_path at one condition
   * - ``bench/path/table.tcl write [-depth N] [-jobs N] [-out FILE]``
     - the path table (section 4), each condition in its own tclsh, N at a time (default 2)
   * - ``bench/path/table.tcl check [-table FILE]``
     - the table's check (section 4.2)
   * - ``bench/path/depth.tcl [-tro FILE] [-table FILE] [-netlist FILE]``
     - the depth margins (section 3.1)
   * - ``bench/path/sta.tcl [-depth N] [-liberty NAME]``
     - the OpenSTA comparison (section 5.1), at typ_1p20V_25C, slow_1p08V_125C or fast_1p32V_m40C
   * - ``bench/path/libcompare.tcl``
     - the Liberty comparison (section 5)
   * - ``bench/tro/frequency.tcl``
     - the TRO at the accurate step, one code at one condition (section 7)
   * - ``bench/tro/sweep.tcl -codes {L S ...} [-processes P...] [-supplies V...] [-temps T...] [-jobs N] [-netlist FILE] [-out FILE]``
     - frequency.tcl for every code at every condition, N at a time (default 2); a run whose folder holds a result for the same deck and netlist is not run again, so a stopped sweep resumes

``fpath.tcl`` and ``frequency.tcl`` take the condition from the variables that ``signoff`` sets, and options override them.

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
     - run folder (default ``build/path/PROCESS_VDD_TEMP`` or ``build/tro/PROCESS_VDD_TEMP_lLsS``, for example ``build/path/ff_1p32_m40c``)
   * - SIGNOFF_HEADER
     - ``-header``
     - model file to include in place of the command's own model lines
   * -
     - ``-depth``
     - fpath.tcl: chain depth in place of the one in ``chain.tcl``
   * - SIGNOFF_NETLIST
     - ``-netlist``
     - frequency.tcl: TRO netlist (default the extracted one, ``build/signoff/tro/netlists/tro.spice``)
   * -
     - ``-length``, ``-sensitivity``
     - frequency.tcl: the code, 0 to 7 each
   * -
     - ``-div``
     - frequency.tcl: the cap as the Length 0 period over this number (default 205), for a reference run

Without a header, the decks load ``cornerMOSlv.lib`` at the section of the process (``mos_tt`` and so on) and set the temperature and supply themselves. The table commands refuse a header, because it holds a single corner.

For one condition, ``fpath.tcl`` prints the figures below as ``name = value``, and keeps them in ``report.txt`` in its run folder beside ``edges.txt``, which holds each gate's 50 % crossing on both launches.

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

``frequency.tcl`` prints f_tro_mhz, period_ns, probe_period_ns (the Length 0 period of the second probe), cap_ps, retries (1 when the window was run again) and simulated_ns.

The commands exit non-zero, with a message naming the cause, when the standard-cell or TRO netlist or a cell in it is missing, ngspice exits with an error or prints one, a measure fails or is missing, a line cannot be parsed, a level check fails, the supply in a run differs from the one asked for, CLK does not cross its levels in the window after the retry, the cap is not the probe period over its divisor, or a setup bisection does not converge.

``tests/path.test`` covers the path's parsing, pass criterion, bisection and arithmetic on the ngspice excerpts in ``tests/cases/path/``, without running ngspice, and ``tests/path_depth.test`` the depth margins (a code just at, just above and just past each rule, the greatest found whether it comes first or last, a missing code or condition, and garbled, short, duplicated and missing TRO figures and netlist checksums). ``tests/tro_accurate.test`` covers the TRO deck and figures: two codes at one condition differ only in the code's own lines, the cap line follows the divisor only, a log's figures against a hand calculation (85.384 MHz from crossings 11.7118 ns apart), a wrong supply, no crossing, a cap that is not the probe over 205, a missing and a garbled line, a zero period, bad settings, and the sweep's options, order, key and cache, and its cached runner (a run kept and read back, a failed run, a missing figure).

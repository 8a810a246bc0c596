==========================
Nonaring TRO calibration
==========================

1 Calibration
=============

Each process corner gets one TRO code (Length, Sensitivity) from ``calibration/codes.tcl``. The code is the fastest one found that stays below the critical-path replica at 1.08, 1.14, 1.20, 1.26 and 1.32 V and at -40, 27 and 125 C, so the same code serves the whole supply and temperature range of its corner and is never refitted. The margin at one condition is (f_path - f_tro) / f_path, with f_path read from the committed path table (Nonaring critical-path replica, section 4) and f_tro from the extracted TRO at the accurate step (Nonaring critical-path replica, section 7). A code holds when its least margin over the 15 conditions of its corner is at least the guard δ.

The guard is the sum of the residual errors of a margin, given below.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Source
   * - Accurate step
     - 0.10 %
     - both forms of the accurate step lie within 0.1 % of the run at 1/800 of the Length 0 period (Nonaring critical-path replica, section 7)
   * - Path table
     - 0.02 %
     - the tolerance of the table's re-simulated point (the same document, section 4.2)
   * - Setup bisection
     - 0.0678 %
     - the last bracket of 6.25 ps over the shortest path period in the table, 9,212.7 ps at ff, 1.32 V, -40 C
   * - δ
     - 0.1878 %
     -

The setup bracket is kept at its passing end, so it understates f_path and errs on the safe side. It is counted all the same.

2 Delay model
=============

At each condition the TRO period is modelled as P = a + b k + c s + e [Length = 7], with k = 4 + Length the active pairs and s = min(Sensitivity, k) the sensitive pairs among them (Nonaring architecture, section 6). The term e carries the end of the row: at Length 7 the forward cell of pair 11 drives no further forward cell. The four coefficients follow exactly from the codes (4, 0), (6, 0), (6, 7) and (7, 0), and the codes (5, 4) and (7, 7) check the model inside Length 4 to 7. No code below Length 4 can hold, because the path depth keeps Length 3 at Sensitivity 7, the slowest of them, above the path at one condition at least (Nonaring critical-path replica, section 3).

All six codes of one condition run in one deck (the rank deck), after the same probe of code (0, 0) as the accurate-step deck and with the same code lines, so every code at a condition shares one cap. The rank deck can run at the accurate step or at the short form's cap of 1/25 of the Length 0 period, which costs about half as much. The short form, corrected at each condition by one accurate run, was measured against the accurate runs (section 6.3) and does not rank the codes as well, so the committed calibration ranks at the accurate step.

3 Search
========

A code's least margin is its smallest margin over the 15 conditions of its corner. The model, fitted at each condition, gives a predicted least margin for every code. The first code confirmed at a corner is the one of least predicted margin that still reaches δ, and its accurate periods correct the model at each condition (the model's period there is scaled by the run's). Codes are then confirmed in order of corrected predicted least margin until a code that holds δ is bracketed by the next faster code, which does not. The calibrated code is the confirmed code that holds with the least margin. If every slower code misses, the search fails with its figures.

Every confirmation runs ``bench/tro/frequency.tcl``, the track bench's deck writer. A code first runs its three conditions of least predicted margin, so that a code that misses stops early, and then the other twelve. The five corners search side by side in rounds. Every run has its own folder and keeps its result under a key of its deck and netlist, so a stopped calibration resumes and a run already made is not repeated.

4 Codes and margins
===================

The codes below are those of ``calibration/codes.tcl``. Every figure in sections 4 to 6 comes from ``calibration/report.txt`` and ``calibration/confirm.csv``, written by ``tclsh calibration/calibrate.tcl -jobs 5`` at commit f386189 on the extracted TRO that ``signoff`` writes (capacitance only), with an empty cache, so every run was made by that invocation. An earlier run of the script, on a commit that did not land, had chosen the same codes; the run at f386189 repeats every frequency, margin and model error of it to the printed digit, and only the wall times differ. The margins at the sign-off temperature are the figures of the track bench (section 7).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (Length, Sensitivity)
     - Least margin over 15 conditions
     - Greatest margin over 15 conditions
     - Sign-off temperature
     - Least and greatest margin there (1.08 and 1.32 V)
   * - tt
     - (6, 5)
     - 0.378 % at 1.08 V, -40 C
     - 14.827 % at 1.32 V, 125 C
     - 27 C
     - 6.103 and 7.959 %
   * - ss
     - (6, 6)
     - 1.855 % at 1.08 V, -40 C
     - 17.429 % at 1.32 V, 125 C
     - 125 C
     - 15.550 and 17.429 %
   * - ff
     - (7, 3)
     - 1.178 % at 1.08 V, -40 C
     - 10.016 % at 1.32 V, 125 C
     - -40 C
     - 1.178 and 1.597 %
   * - sf
     - (5, 7)
     - 1.432 % at 1.08 V, -40 C
     - 21.402 % at 1.32 V, 125 C
     - 27 C
     - 9.412 and 13.001 %
   * - fs
     - (6, 6)
     - 1.691 % at 1.08 V, -40 C
     - 18.607 % at 1.32 V, 125 C
     - 27 C
     - 8.211 and 11.025 %

Every code holds δ at all 15 conditions of its corner, so each corner's code holds at -40, 27 and 125 C. At every corner the least margin falls at 1.08 V and -40 C and the greatest at 1.32 V and 125 C. The track_below row (least margin at the sign-off temperature, at least 0) is met at every corner. The track_close stretch row (greatest margin there, at most 10 %) is met at tt and ff and missed at ss, sf and fs, and it stays in ``signoff/pending`` with these figures.

As a hand check, the tt code at 1.08 V, -40 C runs at 55.7700 MHz under a path of 55.9814 MHz, and (55.9814 - 55.7700) / 55.9814 = 0.3776 %, the 0.378 % above.

5 Guardband
===========

5.1 Parts
---------

The guardband at a condition is the code's margin there. From the condition of the least margin (1.08 V, -40 C) to that of the greatest (1.32 V, 125 C), the greatest margin is split into the least margin, the supply part (the margin at 1.32 V and -40 C less the least margin) and the temperature part (the rest). The least margin holds δ and the code step, since the next faster code misses δ. The supply part is the mismatch between the supply sensitivity of the TRO at its code and that of the path, and the temperature part is their difference in temperature drift.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (δ and code step)
     - Supply part
     - Temperature part
     - Greatest margin
   * - tt
     - 0.378 %
     - 2.351 %
     - 12.099 %
     - 14.827 %
   * - ss
     - 1.855 %
     - 3.265 %
     - 12.309 %
     - 17.429 %
   * - ff
     - 1.178 %
     - 0.419 %
     - 8.419 %
     - 10.016 %
   * - sf
     - 1.432 %
     - 4.686 %
     - 15.284 %
     - 21.402 %
   * - fs
     - 1.691 %
     - 3.462 %
     - 13.454 %
     - 18.607 %

Temperature drift is the largest part at every corner. The coefficients of the delay model at tt, 1.20 V show where it comes from: from -40 to 125 C the delay of a nominal pair (b) grows by 3.9 % and that of a sensitive pair over a nominal one (c) by 83 %, while the path's period grows by 3.8 % (72.645 to 70.014 MHz in the path table).

.. list-table::
   :header-rows: 1

   * - Temperature
     - a (ns)
     - b (ns)
     - c (ns)
     - e (ns)
   * - -40 C
     - 0.1743
     - 1.1104
     - 0.5454
     - -0.2330
   * - 27 C
     - 0.1714
     - 1.1248
     - 0.7306
     - -0.2362
   * - 125 C
     - 0.1767
     - 1.1534
     - 0.9956
     - -0.2424

The nominal pairs follow the path, and the sensitive tri-state with its 0.41 um input devices slows far more with heat. A code with sensitive pairs must therefore hold at -40 C, where its sensitive pairs are fastest against the path, and carries 8 to 15 % more margin at 125 C. This is what misses track_close at ss, sf and fs. Design review case C-2 had measured a ring of the stacked sensitive tri-state of that time 1.9 % faster at -40 C than at 27 C, 0.4 % more than the path, and did not foresee a drift of this size in the TRO.

5.2 Reduction
-------------

The reference thesis (Design of a Tunable Replica Oscillator (TRO) for Dynamic Frequency Adjustment in a 28 nm CMOS Process, section 2.2) measures the TRO against a conventional fixed clock. Here the fixed clock runs at the path's frequency at ss, 1.08 V, 125 C, 45.4241 MHz (Nonaring architecture, section 6). The path is slower still at ss, 1.08 V, -40 C (44.6156 MHz), so a fixed clock that met the path at every condition would run 1.8 % lower and leave a larger guardband. At a condition it leaves (f_path - f_fixed) / f_path and the TRO leaves its margin, and the reduction is one less their ratio. The table gives it at 1.20 V and each corner's sign-off temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_path (MHz)
     - f_tro (MHz)
     - Fixed clock's guardband
     - TRO's guardband
     - Reduction
   * - tt, 27 C
     - 71.5442
     - 66.3936
     - 36.51 %
     - 7.20 %
     - 80.3 %
   * - ss, 125 C
     - 57.0888
     - 47.5615
     - 20.43 %
     - 16.69 %
     - 18.3 %
   * - ff, -40 C
     - 90.1053
     - 88.8163
     - 49.59 %
     - 1.43 %
     - 97.1 %
   * - sf, 27 C
     - 73.3880
     - 64.9308
     - 38.10 %
     - 11.52 %
     - 69.8 %
   * - fs, 27 C
     - 69.9341
     - 63.0195
     - 35.05 %
     - 9.89 %
     - 71.8 %

As a hand check at tt, the fixed clock leaves (71.5442 - 45.4241) / 71.5442 = 36.51 %, the TRO (71.5442 - 66.3936) / 71.5442 = 7.20 %, and 1 - 7.20 / 36.51 = 80.3 %.

The thesis reports a post-layout guardband reduction of 52 % (least), 74 % (typical) and 79 % (greatest) at 0.8 V in its 28 nm process (Table 5.5), and a guardband of 8.8 to 32.8 % (Table 5.6). The tt, sf and fs figures here lie near its typical figure and ff above its greatest. The ss figure of 18.3 % is far below its least, because at ss the fixed clock is itself near the path (the path at 1.20 V, 125 C is only 26 % faster than at 1.08 V), while the TRO carries the temperature drift of section 5.1. The margins here run from 0.378 to 21.402 % over all 75 conditions. The thesis calibrated at tt and ss at 25 C only and names thermal uncertainty as the cause of its own margin, which is the same part that dominates here.

6 Model and search runs
=======================

6.1 Model error
---------------

The model was checked at (5, 4) and (7, 7) at all 75 conditions in the rank decks, and against every accurate run of the search. The error is (model - simulation) / simulation of the period.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Points
     - Error
   * - Check codes in the rank decks at the accurate step
     - 150
     - -0.114 to +0.505 %
   * - Accurate runs of the search, model as fitted
     - 90
     - -0.117 to +0.648 %
   * - Accurate runs of the search other than the first code, model corrected by the first code
     - 15
     - -0.088 to +0.035 %

The largest errors fall at (5, 4) and (7, 3) at ff, 1.32 V, 125 C. The correction scales the model by 0.99357 to 1.00048 across the 75 conditions.

As a hand check at tt, 1.20 V, 27 C (``calibration/rank.csv``), the fit codes give 9.16940, 11.41890, 16.53330 and 12.30750 ns, so b = (11.41890 - 9.16940) / 2 = 1.12475 ns, a = 9.16940 - 8 b = 0.17140 ns, c = (16.53330 - 11.41890) / 7 = 0.73063 ns and e = 12.30750 - a - 11 b = -0.23615 ns. The model then gives 13.2167 ns at (5, 4) against 13.2028 ns simulated (+0.105 %) and 17.4219 ns at (7, 7) against 17.4225 ns (-0.003 %).

6.2 Search
----------

The table gives every code confirmed, in the order run. The first code of each corner held, and the next faster code in the order missed δ at its first three conditions, so each corner took two rounds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Predicted least margin
     - Simulated least margin
     - Conditions run
     - Verdict
   * - tt
     - (6, 5)
     - +0.378 %
     - +0.378 % at 1.08 V, -40 C
     - 15
     - holds
   * - tt
     - (7, 3)
     - +0.139 %
     - +0.182 % at 1.08 V, -40 C
     - 3
     - misses δ
   * - ss
     - (6, 6)
     - +1.855 %
     - +1.855 % at 1.08 V, -40 C
     - 15
     - holds
   * - ss
     - (7, 3)
     - +0.104 %
     - +0.069 % at 1.32 V, -40 C
     - 3
     - misses δ
   * - ff
     - (7, 3)
     - +1.178 %
     - +1.178 % at 1.08 V, -40 C
     - 15
     - holds
   * - ff
     - (5, 6)
     - -0.801 %
     - -0.829 % at 1.08 V, -40 C
     - 3
     - misses
   * - sf
     - (5, 7)
     - +1.432 %
     - +1.432 % at 1.08 V, -40 C
     - 15
     - holds
   * - sf
     - (6, 4)
     - -0.942 %
     - -0.889 % at 1.08 V, -40 C
     - 3
     - misses
   * - fs
     - (6, 6)
     - +1.691 %
     - +1.691 % at 1.08 V, -40 C
     - 15
     - holds
   * - fs
     - (7, 3)
     - -1.489 %
     - -1.399 % at 1.08 V, -40 C
     - 3
     - misses

The predicted least margin of the first code equals its simulated one, because its runs correct the model. At tt and ss, (7, 3) stays below its path but misses δ, by 0.006 and 0.119 points.

6.3 Short form
--------------

The same script with ``-rank 25`` ranks from rank decks at the short form's cap, corrected at each condition by the first code's accurate runs. Its outputs are in ``calibration/short_form/`` (``tclsh calibration/calibrate.tcl -jobs 7 -rank 25 -out calibration/short_form``, run with a cache of earlier runs at commit 9eab6ab, a commit that did not land, whose script differs from the committed one in how it runs and caches its decks, in where it takes the supplies and temperatures from and in refusing nan and inf, and writes the same decks; it was not run again at f386189, and its code table is not kept).

.. list-table::
   :header-rows: 1

   * - Comparison
     - Points
     - Error
   * - Check codes in the rank decks at the short form's cap
     - 150
     - -1.548 to +1.726 %
   * - Accurate runs, model as fitted
     - 165
     - +0.978 to +4.453 %
   * - Accurate runs other than the first code, model corrected
     - 90
     - -2.820 to +1.376 %

At the short form's cap a single period scatters with the step, so the model inherits errors of one to three points, while neighbouring codes can lie as close as 0.2 points of margin (tt, (6, 5) and (7, 3)). The short-form search confirmed 165 codes and conditions in five rounds and chose the same codes as the accurate ranking at tt, ss, ff and sf. At fs it chose (7, 4), with a least margin of 1.763 %, and missed (6, 6), which holds with 1.691 %. The short form therefore does not rank as well, and the committed calibration ranks at the accurate step.

7 Track bench
=============

``bench/tro/track.tcl`` is a command bench of ``signoff/tro.toml`` (cell tro). For each corner it reads that corner's code from ``calibration/codes.tcl``, runs the extracted TRO at the code at 1.08, 1.14, 1.20, 1.26 and 1.32 V at the corner's temperature through ``bench/tro/frequency.tcl``, one run after another in folders of its own, and reads f_path for the same conditions from the path table. Each run takes signoff's header with its supply line set to the run's supply, and the run fails when the supply it finds differs. The bench prints ``margin_min_pct`` and ``margin_max_pct``, the least and greatest margin over the five supplies, which the track_below (min 0) and track_close (max 10, stretch) rows hold. Both figures are signed, so the bench names ``margin_max_pct`` in ``as_printed``. It exits non-zero when the corner has no code, when the code table cannot be read, when a frequency is missing or cannot be read, when signoff's header does not set the supply exactly once, and when ngspice fails.

From commit 8ed22a3 a track run takes the probe period of code (0, 0) from the TRO sweep (``bench/path/tro_codes.csv``), which ran the same probe at all 75 conditions and prints it to the six digits that the probe run itself hands to the cap. The sweep's header names its extracted netlist by checksum, and the bench uses the table only when that file is the one that ``signoff`` extracted and holds the same circuit, comment lines aside, as the netlist the bench runs; otherwise it probes as before. Each run then simulates the code alone, and at tt its frequencies equal those of the probing runs to every printed digit. The table's probe periods at the 25 sign-off conditions equal the probes of the CI run at commit 7725f70 (for example 4.71915 ns at tt, 1.20 V, 27 C). A condition missing from a table that matches fails the bench, and ``tests/track.test`` covers the table's reader and its failures (no checksum, two probe periods for one condition, a period in seconds, a period of 10 ns or more, which the sweep prints to more digits than the probe run, a missing column, a short row, a missing file) and the netlist comparison (the same circuit under signoff's comment line, another circuit, another extracted netlist, none).

The table gives the bench's figures in the CI run at commit f386189 (design review table, section 4), which equal those of the three earlier CI runs of the same work. Its TRO frequencies, run through signoff's header and netlist, equal the calibration's runs at the same conditions to every printed digit (for example 66.3936 MHz at tt, 1.20 V, 27 C in both), so the two routes agree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f_tro at 1.08 and 1.32 V (MHz)
     - margin_min_pct
     - margin_max_pct
     - track_below (min 0)
     - track_close (max 10, stretch)
   * - tt, 27 C
     - (6, 5)
     - 53.0735, 79.4717
     - 6.1032
     - 7.9586
     - met
     - met
   * - ss, 125 C
     - (6, 6)
     - 38.3606, 56.6126
     - 15.5501
     - 17.4289
     - met
     - missed
   * - ff, -40 C
     - (7, 3)
     - 70.6045, 106.8125
     - 1.1779
     - 1.5967
     - met
     - met
   * - sf, 27 C
     - (5, 7)
     - 52.4783, 76.9953
     - 9.4124
     - 13.0007
     - met
     - missed
   * - fs, 27 C
     - (6, 6)
     - 50.5311, 75.2831
     - 8.2114
     - 11.0252
     - met
     - missed

The 25 track runs are part of every CI run. In the first CI runs of this work, on commits that did not land, the spec stage took 2,231 s on two cores against 1,375 s at commit fee94d5 before the bench, so the track runs added about 856 s of wall time, about 68 core-seconds a run, and the whole run took 2,721 to 2,919 s (45.4 to 48.7 minutes), over the 40-minute design budget and within the 60-minute limit (design review table, section 4). With the cuts of commits ab331b8 and 7a2fac3 and the jitter run, the clean CI run at commit 78fd233 took 2,127 s (35.5 minutes) with the same 25 track runs, whose bench took about 1,022 core-seconds there.

``tests/track.test`` covers the code table (a corner with no code, a table cut off inside its list, a Length of 8, a file that sets no codes, a missing file), the header (one supply line changed, two lines and none), the margins (a hand-computed case, the same in the other order, unequal margins swapped between supplies, a TRO 0.001 % above its path, which gives -0.0010 %, and a missing, garbled, zero, infinite or extra frequency) and the bench run as a command (no code, ngspice refusing a netlist, and a header it cannot set each exit non-zero). ``tests/calibration.test`` covers the model (a hand fit and its predictions, missing and garbled periods), the margins and their extremes in both orders, margins from nan or inf, the search steps (bracketed, faster, slower, open, none holds, the fastest holds, a code outside the order), the guardband reduction and split by hand, the rank deck's figures from made-up logs (good, missing line, no crossing, wrong supply, garbled), both rank decks' code lines, the setup bracket, the script's bad options, and the code table's check (``make calibration-check``), which CI runs after ``signoff`` and which fails when the table was made on another netlist than the one ``signoff`` extracts or on another path table.

8 Cost
======

Each run is one ngspice process with one thread, so its wall time is its core time when it has a core of its own (one rank deck at the short form's cap took 108.1 s of wall time and 106.5 s of user time under ``time``). The committed calibration ran five at a time while the other three cores of the eight-core machine ran CI and the jitter work, and its runs took the time below (``calibration/report.txt``). An earlier run of the same script, seven at a time with one core left idle, took 6.680 core-hours (5.166 for the rank decks and 1.514 for the accurate runs), which is the better measure of the work on an unloaded machine.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Each
     - Core-hours
   * - Rank decks at the accurate step
     - 75
     - 276 to 483 s
     - 7.074
   * - Accurate runs of the search
     - 90
     - 68 to 112 s
     - 2.002
   * - Together
     - 165
     -
     - 9.076

Either figure is over the aim of four core-hours. The rank decks take three quarters of it, and their two check codes about a third of each deck's code time, so a rerun that dropped the check codes would still take about five core-hours on an unloaded machine. The short-form ranking took 4.742 core-hours (2.064 for its rank decks and 2.678 for 165 accurate runs), because its weaker order confirmed more codes, and it missed the best code at fs (section 6.3). All the work behind the earlier run, both rankings and the 196 accurate runs they made between them, took 10.45 core-hours.

9 Commands
==========

Every command is run by ``tclsh`` from the project root, after ``signoff`` has written the extracted TRO (``build/signoff/tro/netlists/tro.spice``).

.. list-table::
   :header-rows: 1

   * - Command
     - Use
   * - ``calibration/calibrate.tcl [-jobs N] [-rank DIV] [-processes P...] [-out FOLDER]``
     - the calibration, N runs at a time (default 2), rank decks at 1/DIV of the Length 0 period (default 205, the accurate step)
   * - ``calibration/calibrate.tcl check [-codes FILE] [-netlist FILE] [-table FILE]``
     - the code table against the extracted netlist and the path table (``make calibration-check``)
   * - ``bench/tro/track.tcl -corner C -temp T [-codes FILE] [-table FILE]``
     - the track bench by hand, without signoff's header

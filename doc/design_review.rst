=============================
Nonaring design review table
=============================

1 Findings of the release 1 plan review
=======================================

The document "Nonaring design review, release 1 plan" records the faults found in the plan before any circuit was built (findings DR-1 to DR-7). The table below keeps each finding with its failing case, severity, fix and the test or run that covers it. A finding is marked built only where its covering test or run exists and runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - About 215 transient runs at 40 s each need 8,600 core-seconds against 7,200 on two cores in 60 minutes, before the span fault and the setup bisection are counted.
     - high
     - The budget is kept in simulated time from a timed extracted run at ss and Length 7, with a 40 minute design budget on two cores.
     - A timed ``.ci/run`` on two cores (section 4), and the cost of the extracted delay-cell ring.
     - built: CI with the schematic TRO benches took 2594 s and 2804 s (43.2 and 46.7 minutes) on two cores at commits 77e553d and 10ad69b, over the design budget (section 4.1); with every TRO bench on the extracted TRO it took 2195 s and 2171 s (36.6 and 36.2 minutes) at commits 59b0cd5 and e26238d, within it, and the flat extracted TRO at ss, Length 7, Sensitivity 7 costs 0.45 to 1.25 s of one core a simulated nanosecond at caps of 100 to 20 ps (section 4.3). The track runs are not built and not counted yet. The extracted ring of 20 delay cells at ss took 10.9 s of one core for 30 ns (0.36 s a simulated nanosecond). A loop of 22 cells at ss and Length 7 has a period near 14 ns, so two settling and three measured periods would take about 25 s, over the 15 s a run that the plan allows. Codes may still be stepped inside one run, but only with EN low across each step (case C-1), which adds a restart to every step.
   * - DR-2
     - Cells signed off alone had no ties, so the kit's deck flags LU.b and Magic extracts each NWell as a floating net.
     - high
     - Every cell signed off alone has a p+ tap strip under VSS and an n+ tap strip in NWell under VDD. Every transistor group of the TRO sits inside its rings.
     - ``signoff run`` drc and lvs of every cell; ``make check`` (``checks/guard_ring.py``) on every cell that carries rings, and on the clean TRO once it is drawn.
     - built: the ring check runs on guarded_delay_cell, tristate_row and tro (Nonaring cell sheet, sections 7.5, 8 and 9), and the ``guard_ring_removed`` and ``guard_ring_taps_removed`` fault entries show it failing the TRO without its pair row's p+ ring or that ring's contacts
   * - DR-3
     - Narrowing only the input PMOS of R4's D1 tri-state leaves the span near 2.1, so the fault is not caught.
     - high
     - The patch narrows all four devices of that tri-state to 0.15 um, and the catch is shown on the schematic at every corner first.
     - The ``undersized_tristate`` fault entry.
     - replaced by DR-12: on the schematic this fault left the span at 2.290 to 2.367 and was not caught, so the entry undersizes the sensitive tri-state instead; it is judged on the span row (from commit 7725f70 again) and caught at every corner (Nonaring cell sheet, section 7.4)
   * - DR-4
     - The span at Sensitivity 7 is (9.5 + 14r) / (1.5 + 8r), which falls below 2 for r above 3.25.
     - high
     - r is held between 1.5 and 2.5 at every corner, and the base loop is shortened by one pair if no variant reaches a span of 2.2.
     - The sensitivity study, the project's ``delay_ratio`` row on the extracted delay-cell ring at every corner, and the span row at Sensitivity 7.
     - built in part: the study chose 0.41 um input devices (Nonaring sensitive delay cell study, section 8), and ``delay_ratio`` in ``signoff run`` gives an extracted r of 1.642 (fs) to 1.699 (sf), which gives a span at Sensitivity 7 of 2.206 or more; the span row waits for the TRO
   * - DR-5
     - A delay cell carries four tri-state drains and four gate inputs, so the plan's frequencies are about three times too high.
     - medium
     - The frequency plan is taken from a simulated delay cell with its real fanout, and the path depth is chosen after it.
     - The delay-cell ring bench and the path bench.
     - built: the ring gives 177.1 ps a cell at tt (Nonaring cell sheet, section 4.2), and the path depth was chosen from it (Nonaring critical-path replica, sections 3 and 4)
   * - DR-6
     - tt, sf and fs share supply and temperature, so a plain deck cannot pick its corner's code, and a missing measure could be skipped.
     - high
     - track is a Tcl command bench keyed on ``SIGNOFF_CORNER`` that exits non-zero on any missing code, frequency or run.
     - Cases in ``tests/cases/`` for each failure and for margins in both orders.
     - built: ``bench/tro/track.tcl`` in ``signoff/tro.toml``, with ``tests/track.test`` and its cases in ``tests/cases/track/`` (no code, unreadable, out-of-range and missing code tables, a header that sets the supply twice or not at all, a netlist that ngspice refuses, margins in both orders, a margin just below zero and a hand-computed margin; Nonaring TRO calibration, section 7)
   * - DR-7
     - The standby bench cannot show a loop that fails to start, and standby at the hot crossing would be held to a row specified at 27 C.
     - medium
     - The crossings run the startup bench at Length 0 and 7 and the track bench, and report standby at the hot crossing.
     - ``doc/crossings.rst``.
     - not built yet

The document's second part, written after the first cells, adds findings DR-8 to DR-12. DR-8 and DR-10 concern the sensitive variant, DR-9 the cost of the TRO benches, DR-11 the own layout checks and DR-12 the fault entry; they stand below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-8
     - The sensitive variant was chosen for the larger S of its ring, but the critical path is flatter than the nominal ring at every corner (1.722 to 1.793 /V), so a variant that raises S moves the TRO away from its path. The chosen 56 %-width tri-state was also neither of the specification's methods.
     - high
     - The sensitive variant is a longer input device, whose S lets the Sensitivity codes bracket the path's S, with r between 1.5 and 1.722 on the extracted ring.
     - The sensitivity study's length family (0.25 to 0.50 um, ``tclsh bench/sensitivity/study.tcl run``), the loop S per code (``tclsh bench/loop/loop_sensitivity.tcl``), and the ``delay_ratio`` and ``pair_select`` rows of ``signoff run``.
     - built: 0.41 um input devices are drawn and pass every own row (Nonaring sensitive delay cell study, section 8), and on the schematic loop a Sensitivity code lies within 0.029 /V of the path's S at every corner at Length 4 and 7 (section 12.2)
   * - DR-10
     - One Sensitivity code step moves the loop's S by 0.07 /V or more below Length 4, so no code comes within 0.03 /V of the path there, and the criterion had been shown only at Length 7.
     - medium
     - The criterion is held at Length 4 and 7 on the loop, and the path depth keeps every corner's calibrated code at Length 4 or above.
     - ``tclsh bench/loop/loop_sensitivity.tcl run`` and ``report`` (Nonaring sensitive delay cell study, section 12), and the calibration's report of Length and residual per corner.
     - built: with the chosen 0.41 um input devices a code lies within 0.029 /V of the path at every corner at Length 4 and 7 (residual at most 0.70 %, at ss, Length 4; 0.022 /V and 0.53 % with 0.35 um); the path depth of 138 gates (Nonaring critical-path replica, section 3) keeps every calibrated code at Length 5 to 7 (tt (6, 5), ss (6, 6), ff (7, 3), sf (5, 7), fs (6, 6); Nonaring TRO calibration, section 4)
   * - DR-9
     - With the long-channel cell the TRO benches were estimated at about 5,000 core-seconds, which with the path table and the cells does not fit 40 minutes on two cores.
     - high
     - Each bench has a short form, which signoff runs in CI, and a long form for the datasheet outside CI. The short form steps codes between transients that each start from the operating point with EN low, sizes each window from a coarse probe of code (0, 0) (three periods of the code's estimated length), caps the step at T0 / 25 with T0 the (0, 0) period, and takes one settling and one measured period. The long form halves the cap. The path table is committed, not simulated in CI.
     - Timed runs on one core each: the TRO schematic at ss, Length 7, Sensitivity 7 for 100 ns took 148.5, 72.8 and 45.8 s at step caps of 20, 50 and 100 ps (46.604, 46.564 and 46.412 MHz). The length bench took 349, 514 and 997 s at tt and 351, 510 and 1053 s at ss with caps of T0 / 50, T0 / 100 and T0 / 200, on a machine shared with up to seven other runs. Section 4 gives the CI runs and the short-form figures against the long form.
     - built: the short form of every bench runs in CI (section 4). On the schematic CI took 43.2 to 46.7 minutes on two cores, over the 40 minute design budget (section 4.1); on the extracted TRO, with the span bench in place of the fault's length runs (DR-13), it took 36.6 minutes at commit 59b0cd5 (section 4.3). The long form has not converged to 0.1 %: from T0 / 100 to T0 / 200 the highest frequency still moved by 0.34 % at tt, so T0 / 800 would be needed by the trend, and was not run. The flat extracted TRO at ss, Length 7, Sensitivity 7 costs 1.01 to 1.34 times its schematic per simulated ns on one core (section 4.3).
   * - DR-11
     - The plan asked for own checks of LU.b and of the spacing beside wide metal, but the kit's deck, which ``signoff`` runs on every cell, executes LU.b in its front-end pass and M1.e, M1.f, Mn.e, Mn.f and TM2.bR in its back-end pass, so the two scripts would repeat a check that ``signoff`` makes.
     - medium
     - Both checks and their pending rows are dropped. Only the guard-ring check is written, because no rule of the kit's deck fails when a ring is removed from a cell that has tap strips under its rails.
     - The drc items of every cell in ``signoff run``, whose logs (``build/signoff/tro/drc/front.log`` and ``back.log``) list each of those rules as executed; the guard-ring check's cases in ``tests/guard_ring.test`` and the ``ring_removed`` fault entry of ``signoff run``.
     - built: the drc logs of the CI run at commit 77e553d list LU.b (front-end pass) and M1.e, M1.f, M2.e to M5.f and TM2.bR (back-end pass); ``checks/lub.py`` and ``checks/wide_space.py`` are not written, and ``make check`` runs ``checks/guard_ring.py`` on every cell that carries rings (Nonaring cell sheet, section 9)
   * - DR-12
     - The turn-stage fault of the first plan (all four devices of R4's nominal D1 tri-state at 0.15 um) leaves the span near 2.3, so its fault entry could not fail the span row.
     - high
     - The fault undersizes the two input devices of the sensitive tri-state to 0.15 um (Nonaring architecture, section 9.3), which lowers the span at Sensitivity 7; the design is not changed to help the catch.
     - The fault study on the TRO schematic at every corner (Nonaring cell sheet, section 7.4) and the ``undersized_tristate`` fault entry of ``signoff run``, judged on the span row (on ``delay_ratio`` from commit ab331b8 to commit fc86a24, DR-13), with its spans printed beside the clean ones by ``tclsh bench/tro/fault_span.tcl`` in every CI run.
     - built: on the schematic the first plan's fault left the span at 2.290 to 2.367 (not caught), the plan's fault brought the span at Sensitivity 7 to 1.932 to 1.954 (caught at every corner), and all four devices of the sensitive tri-state at 0.15 um brought it to 1.935 to 1.966 (caught). The patch now changes the layout as well as the netlist, and on the extracted TRO the span at Sensitivity 7 falls to 1.927 to 1.953 (caught at every corner, Nonaring cell sheet, section 7.4). In the CI runs at commits 7725f70 and 8ed22a3 the span at Sensitivity 7 fell to 1.9268 (ss) to 1.9531 (ff) under the fault, 2.35 to 3.66 % below the row, against 2.3084 to 2.3404 clean.

Every finding not built yet has a row in ``signoff/pending``.

The third part, written before the TRO layout, adds DR-13 to DR-20. Only DR-13 and DR-17 are built with the layout; the others belong to the accurate step and the path table (DR-14, DR-16, DR-18), the calibration and the track bench (DR-15, DR-18, DR-19) and the jitter bench (DR-20), and each names the part that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-13
     - The undersized_tristate fault is judged on the span row alone, but span came from the length bench, so the fault re-ran all 16 codes at five corners (1,263 s of the CI run at commit 77e553d).
     - high
     - ``bench/span.spice`` runs the four codes (Length 0 and 7 at Sensitivity 0 and 7) with the windows, step cap and crossings of the length bench, whose ``min_step_pct`` stays; the fault runs the span bench only.
     - The span bench and the ``undersized_tristate`` fault entry in ``signoff run``, and the timed CI run on two cores with the extracted TRO (section 4).
     - built: in the CI run at commit 59b0cd5 on two cores the fault's span runs took 743 core-seconds (five runs of four codes) against 2,222 for the length runs it made at commit 77e553d, and the whole run took 2,195 s (36.6 minutes, section 4). With the track and jitter runs CI passed 60 minutes (commit 6d76fca, section 4), so from commit ab331b8 to commit fc86a24 the fault was judged on ``delay_ratio``, a departure from the plan's section 9.3. From commit 7725f70 it is judged on the span row again, first among the fault entries so that its five span runs on one core run beside the other faults; its part of the fault stage took 472 s at commit 7725f70, and 411 and 404 s at commits 8ed22a3 and fadb729, whose span bench needs no retry at ss (section 4.4)
   * - DR-14
     - The short form caps the step at T0 / 25 and reads absolute frequencies 2 to 6.5 % low, so a track or calibration figure taken so could pass a TRO that crosses its path.
     - high
     - Absolute frequencies use one run capped at 1/200 of the Length 0 period or less, or the extrapolation from 1/25 and 1/50, shown at one point against 1/800.
     - ``bench/tro/frequency.tcl``, the one deck writer of every absolute TRO frequency, with ``tests/tro_accurate.test``, and its comparison at Length 7, Sensitivity 7, ss, 1.08 V, 125 C (Nonaring critical-path replica, section 7); the track bench's tests (calibration work).
     - built: the cap of 1/205 of the Length 0 period reads 34.7598 MHz against 34.7698 MHz at 1/800 (-0.029 %) in 84.7 s of core time, and the extrapolation from 1/25 and 1/50 reads +0.029 % in 87.3 s. The calibration's confirmations and the track bench run on this writer (Nonaring TRO calibration, sections 3 and 7).
   * - DR-15
     - A search over every code is 4,800 TRO runs, about 50 core-hours at the accurate step.
     - medium
     - A delay model P = a + b k + c s + e [Length = 7] per condition, fitted on four codes and checked on two more per corner, ranks the codes for simulation.
     - The model errors and the confirmation runs in the calibration document (calibration work).
     - built: on the extracted TRO at the accurate step the check codes (5, 4) and (7, 7) lie within -0.114 to +0.505 % of the model at all 75 conditions, and the 90 confirmation runs within -0.117 to +0.648 % (-0.088 to +0.035 % with the correction); the calibration took 165 runs and 9.08 core-hours on a loaded machine (6.68 in an earlier run of the same script) (Nonaring TRO calibration, sections 6 and 8). The short form ranked with errors of -2.82 to +1.38 % and missed the best code at fs (section 6.3).
   * - DR-16
     - A cap of 1/200 of a long code's own period is 2.6 to 3.5 times coarser per stage than at Length 0 and reads 0.3 to 0.6 % low.
     - high
     - Every cap is one absolute value per corner, supply and temperature, from the Length 0 period there, shared by every code. The short form already shares T0 / 25 across codes (``bench/span.spice``, ``bench/length.spice``, ``bench/sensitivity.spice``).
     - The 1/800 comparison above, and ``deck-code-lines`` and ``deck-cap`` in ``tests/tro_accurate.test``: two codes at one condition give decks that differ only in the code's own lines, and the cap line follows the divisor alone. The track bench will use the same writer (calibration work).
     - built: the deck writer, the path depth, the calibration's rank decks (the same probe and code lines, ``rank-deck-accurate`` in ``tests/calibration.test``) and confirmations, and the track bench
   * - DR-17
     - The lock's span row read ``length.span``, so a separate span bench would leave the row without a figure, and with the track runs CI would reach 54 to 65 minutes on two cores.
     - high
     - The lock names ``span.span`` (limit unchanged, min 2.0); the project's copy of the limits matches it. Cuts are made only by measured means that drop no code, corner or row, and an over-run is listed.
     - The lock check of ``signoff run`` (``signoff lock``), and the timed CI run on two cores with the extracted TRO (section 4); the 25 track runs are counted when the track bench exists.
     - built: the lock check passes in the CI run at commit 59b0cd5 (2 of 2 items), whose span row reads ``span.span``. With the 25 track runs three CI runs of the same work, on commits that did not land (section 4), took 2,721, 2,802 and 2,919 s (45.4 to 48.7 minutes) on two cores, the track runs adding about 856 s to the spec stage, which is within the 60-minute limit and over the 40-minute design budget. With the jitter run as well, CI took 3,542 s (59.0 minutes) at commit 57b217d, within the limit by 58 s; the over-run was listed (``nonaring:budget:ci_time``). With the cuts of commits ab331b8 and 7a2fac3 (track, mc and jitter windows ending nearer their last crossing with the same crossings, no operating point before the first transient, six jitter periods, and the undersized_tristate fault judged on ``delay_ratio``), the clean CI run at commit 78fd233 took 2,127 s (35.5 minutes), within the 40-minute design budget, so the item is removed. The later runs at commits 960f431 and 486a25a, with three more jitter periods, ran on a slower machine and do not test the budget (section 4); by the run at 78fd233 the three periods add about 84 s of one core. With the undersized_tristate fault judged on the span row again and the cuts of section 4.4, CI took 2,480 s (41.3 minutes) at commit fadb729 on a machine with nothing else running, over the design budget; the over-run is listed again (``nonaring:budget:ci_time``)
   * - DR-18
     - Codes lie about 1.8 % apart, so a calibrated code can keep a least margin smaller than the chain's own error (0.1 % accurate step, 0.2 % path table and bisection) and run above its path while track_below passes.
     - high
     - The calibrated code must hold δ, the stated sum of the residual errors. The path table's header carries checksums of its inputs, CI fails on a change, and a re-simulated point must agree within 0.02 %.
     - ``tests/path_table.test`` (a changed path source, a hand-edited checksum, missing and extra inputs, a point 0.0201 % above and below the table, missing or garbled tables, and a row whose f_path is taken from its period rather than from the rounded f_path) and ``make path-table`` in every CI run, which checks the committed ``bench/path/table.csv`` against its inputs and runs tt, 1.20 V, 27 C again (Nonaring critical-path replica, section 4); the calibration document's statement of δ (calibration work).
     - built: ``make path-table`` passes in the CI run at commit bf8174a (section 4), the point run again agreeing to +0.0000 %; δ is 0.1878 % (0.1 % accurate step, 0.02 % path table, 0.0678 % setup bracket), and every calibrated code holds it at all 15 conditions of its corner (Nonaring TRO calibration, sections 1 and 4). The issue and the plan give the path table's part as 0.02 %; this finding's 0.2 % is not used.
   * - DR-19
     - Twice the model error is 0.54 %, but neighbouring codes lie 0.7 to 5 % apart, so the candidate window usually holds one code and can come up empty.
     - medium
     - Codes are simulated in order of predicted margin until a code that holds δ is bracketed by the next faster code that does not.
     - Tests of the search on a made-up frequency table where the model's first choice fails, and the bracketing runs in the calibration document (calibration work).
     - built: the ``step-*`` tests in ``tests/calibration.test``, on made-up code verdicts rather than a frequency table (the first choice missing, the search moving to a slower code, bracketing, and failing when no code holds), and the bracketing runs of every corner (Nonaring TRO calibration, section 6.2); at tt the bracketing code (7, 3) stays 0.182 % below its path but misses δ
   * - DR-20
     - 200 periods at Length 4, Sensitivity 4 are about 2,500 core-seconds, past signoff's 30 minute run limit, and the short form's numerical error drifts by more than the 2 ps row.
     - medium
     - The run is timed on the extracted TRO, its step chosen from a noiseless run whose period RMS lies well below 2 ps, its period count capped to the budget, and it prints the count and the uncertainty of the RMS.
     - The noiseless run and the timed run, recorded in the datasheet (jitter work).
     - built: the jitter bench (``bench/jitter/jitter.tcl``) in ``signoff/tro.toml`` at tt at a 10 ps cap (``minutes`` 30); the same run without noise shows 0.061 ps over 50 periods against 2.376 ps over the long form's 200 periods (four seeded runs of 50, pooled), and the hand estimate from the ``.noise`` sizing gives 2.368 ps (Nonaring cell sheet, section 7.6). The row misses its 2 ps and is listed (``nonaring:spec:jitter``). The single-stage match of the sizing holds at the sensitive stage (1.047 in variance, 1.003 seeded at commit 0b72628) and, with r8 held, at the nominal stage (1.010 over 300 ns at commit 0b72628, 1.037 over 1,000 ns at commit 7103275); its earlier miss at the nominal stage by a factor of 54 came from the chain after the held stage oscillating through the return wires (Nonaring cell sheet, section 7.6.1). The NAND stage, matched for the first time, reads 1.240 and 1.278 at two seeds, just outside the 20 %, and 1.017 with the source at half its amplitude, which is listed (``nonaring:case:jitter_match``). Two unseeded runs with ``trnoise`` sources of the same sizing pool to 2.550 ps (uncertainty 0.181 ps) over 100 periods, within one combined uncertainty of the long form (section 7.6.3). CI ran ten periods in the run at commit 57b217d (the bench 530 s, CI 3,542 s), six from commit 7a2fac3 (249 s and 2.5536 ps, uncertainty 0.81 ps, in the run at commit 78fd233, whose 2,127 s set the count) and nine from commit 960f431, the most within the 40-minute design budget (2.4952 ps, uncertainty 0.62 ps, in the run at commit 960f431; section 4). The cost was 2.1 to 2.9 s of one core a simulated nanosecond before the machine was started again (3.2 to 3.9 s/ns after it), so the plan's 200 periods would take about 6,900 core-seconds in one run at 2.6 s/ns.

2 Cases from the second reading of the plan
===========================================

A second reading of the plan and the specification raised four cases, numbered here C-1 to C-4. Each held for the plan as written. The table gives the rule the project now keeps, and where the part is not built yet the case stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C-1
     - A Length step from 0 to 7 with EN high can leave three edges in the 23-stage loop (spaced 14, 4 and 5 stages), so CLK runs near 450 MHz instead of 152 MHz and lies above the path.
     - high
     - LEN and SEN change only while EN is low, and EN stays low until the longest loop has settled. EN is also held low while VDD ramps up. Benches step codes only with EN low.
     - ``tclsh bench/loop/code_step.tcl`` ran the schematic loop (start-up NAND, eleven delay pairs, ideal code sources) at tt, 1.20 V, 27 C, with SENS low and the stacked sensitive tri-state that was drawn before the sensitivity study, which loads each node more than the present one. Started at Length 7 it ran at 123.6 MHz. After a live step from Length 0 to 7 at four phases 1.05 ns apart, it ran at 375.1 MHz and 376.0 MHz at two of them (three edges) and at 123.6 MHz at the other two. With EN held low across the step it ran at 123.6 MHz.
     - built: every TRO bench (span, length, sensitivity, startup, current, standby and mc in ``bench/``) sets its codes between transients, and each transient starts from the operating point with EN low, which is the settled state of every loop (Nonaring cell sheet, section 7.2)
   * - C-2
     - A code fitted at 27 C with 0.5 % margin can put a tt die above its path at -40 C or 125 C if f_tro / f_path drifts with temperature, while every track row still passes.
     - high
     - One code per process corner must hold at -40, 27 and 125 C and at all five supplies. It is confirmed on the extracted netlist outside CI and never refitted for a crossing.
     - The calibration script and ``doc/crossings.rst``. At tt, 1.20 V the extracted delay-cell ring (``signoff sim signoff/tro.toml ring --corner tt --at temp=-40,27,125``) and the path (``tclsh bench/path/fpath.tcl -process tt -vdd 1.2 -temp T``) were run at -40, 27 and 125 C, with the stacked sensitive tri-state and the 59-gate path of that time. The path is 1.5 % faster at -40 C and 2.3 % slower at 125 C than at 27 C. The nominal ring follows it within 0.05 % at -40 C and falls 0.5 % further at 125 C, but the sensitive ring is 1.9 % faster at -40 C and gains 0.4 % on the path, which would leave a 0.5 % margin near 0.1 %.
     - built for the calibration: each corner's code holds δ at -40, 27 and 125 C at all five supplies (``calibration/confirm.csv``; Nonaring TRO calibration, section 4). The least margin falls at -40 C at every corner, and the sensitive pairs' drift puts 8 to 15 % more margin at 125 C (section 5.1), which misses the track_close stretch row at ss, sf and fs (``nonaring:spec:track_close``). At the sf and fs crossings (1.08 V, -40 and 125 C) the track bench holds the code below its path, least margin 1.43 % at sf, -40 C (Nonaring crossings, section 3).
   * - C-3
     - Setup bisected for one data polarity can report f_path about 1 % high when the slower chain edge arrives with the other polarity, so track_below passes on a TRO that outruns its path. A lone sg13g2_dfrbp_1, bisected outside the project (110 ngspice runs, 10 % clock-to-Q push-out as the criterion), needed 118.0 ps for rising and 118.5 ps for falling data at tt, but 203.9 ps and 194.4 ps at ss, 1.08 V, 125 C, so the polarities differ where the margin is least.
     - medium
     - For each launched edge, clock-to-Q, chain delay and the setup of the polarity that arrives are added, and the larger sum is used. Setup is bisected for both polarities (60 short runs per corner).
     - ``bench/path/fpath.tcl``, which bisects both polarities and adds the setup of the arriving polarity to each launch, and ``tests/path.test``, which gives the two sums in both orders.
     - built (Nonaring critical-path replica, section 2)
   * - C-4
     - Cells drawn like standard cells share gate poly between NMOS and PMOS and join outputs on Metal1, so the inner sides of the TRO's guard rings cannot pass between them and every cell would be redrawn.
     - high
     - The cell template keeps NMOS and PMOS gates on separate poly and joins every shared net on Metal2 across a channel sized for one p+ and one n+ ring side (Nonaring cell sheet, section 1).
     - The channel tests in ``tests/generators.test``, and drc and lvs of every cell in ``signoff run``.
     - built

3 Findings from the project's runs
==================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F-1
     - The plan gives the loop 10 nA of standby at ff, 1.32 V, 27 C. The tri-state bench shows about 500 pA through a single off 1.0 um PMOS enable device there (85 pA for the 0.5 um NMOS), and a loop of 23 cells holds up to 66 disabled tri-states, so plain tri-states can use about 30 nA. The standby row (100 nA) still has room, but the plan's share does not hold.
     - medium
     - The standby share is set again from the delay-cell bench, and the delay cell's idle state is chosen so that disabled tri-states leak through stacked off devices where it can.
     - The standby bench at (0,0) and (7,7), and the delay-cell study. No variant studied draws less than 15.3 nA for the 22 delay cells at ff, 1.32 V, 27 C, much of it gate current, and the revised plan (section 4.6) gives the loop 45 nA. With the 0.41 um tri-state the 22 cells draw 35.9 nA with D1 at the D0 level and 46.1 nA with D1 at the other level (``tclsh bench/sensitivity/study.tcl report``). Holding D1 at the level of D0 when idle saves about a fifth.
     - open: the 45 nA share holds only with D1 at the D0 level. The other parts are measured at ff, 1.32 V, 27 C: the 11 control strips 12.5 nA or less (``strip_leakage``, share 15 nA, with the decode gates at minimum length; 38.6 nA at the 0.26 um they had before), the decoders 3.5 nA, the buffer 3.8 nA and the NAND 0.16 nA, so the parts sum to 55.9 to 66.1 nA against the 100 nA row (Nonaring cell sheet, section 6; ``nonaring:budget:loop_standby``)

The crossings of the specification's ranges (Nonaring crossings) added F-2 to F-6. The runs are those of ``tclsh bench/crossings/crossings.tcl run`` at commit ab331b8, made again at commit 0cce2a7 with the same figures to every printed digit, and its standby runs at commit 20ab3d7.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F-2
     - The extracted TRO at ss, 1.08 V, -40 C costs about 25 times a tt run per Newton iteration under ngspice's default sparse solver, with fewer time points and iterations than at tt; the ``rc`` TRO costs about 13 times its KLU run at tt.
     - medium
     - The TRO's crossing runs use KLU (``signoff/crossings.toml``, ``signoff/crossings_rc.toml``), shown equal to the default solver to every printed digit at tt (span and startup) and on the probe at ss, -40 C. The cells and sign-off keep the default solver, since KLU's operating point failed on the decoder bench at ss, -40 C.
     - The probe runs with ngspice's statistics and the KLU comparison (Nonaring crossings, section 2).
     - built: the TRO's span run at ss, 1.08 V, -40 C took 128 s with KLU
   * - F-3
     - ``tristate_leakage`` (at most 600 pA, held at the sign-off corners) misses at every hot crossing: 15.07 nA at ff, 1.32 V, 125 C, 12.76 nA at ff, 1.08 V, 5.58 nA at sf and 1.37 nA at fs, at 125 C.
     - medium
     - Not mended: longer or stacked off devices in the tri-state slow the loop at every corner and would need new layouts and a new calibration. The loop starts and spans at those crossings.
     - The crossing runs (Nonaring crossings, section 3).
     - open, listed (``nonaring:crossing:tristate_leakage``)
   * - F-4
     - ``delay_ratio`` (1.5 to 2.5, DR-4) falls to 1.340 at ss, 1.08 V, 1.495 at ss, 1.32 V, 1.439 at sf and 1.402 at fs, at -40 C.
     - medium
     - Not mended: a slower sensitive input device moves every TRO frequency (new layouts, extraction and calibration), and the hot ratio (2.11 at ff, 125 C) leaves a factor of 1.18 under 2.5 against the 1.12 needed. The TRO's Sensitivity steps hold at those crossings (1.72 % or more against 0.5 %).
     - The crossing runs and one sensitivity run at each cold crossing (Nonaring crossings, section 3).
     - open, listed (``nonaring:crossing:delay_ratio``)
   * - F-5
     - ``pair_select`` (at least 1.3) falls to 1.177 at ss, 1.08 V, 1.298 at ss, 1.32 V, 1.192 at sf and 1.198 at fs, at -40 C, for the reason of F-4.
     - medium
     - Not mended, as F-4.
     - The crossing runs (Nonaring crossings, section 3).
     - open, listed (``nonaring:crossing:pair_select``)
   * - F-6
     - The TRO's standby bench under the default solver gives no figure at ss, 1.08 V, -40 C: gmin stepping and source stepping fail and the transient operating point has not ended when signoff stops the run at 30 minutes.
     - low
     - The standby bench joins the TRO's KLU crossing runs (commit 20ab3d7), which find the operating point in 8 s (0.4749 nA). Sign-off keeps the default solver; its standby corners converge.
     - The standby runs at every crossing under both solvers: at the nine crossings where both converge they agree within 0.06 % (Nonaring crossings, section 2).
     - built

4 Runs
======

Each clean CI run below was made on a fresh clone of main beside a copy of the shared folder, with ``taskset -c 0,1 env CI=true bash .ci/run``. It runs the project's tests, builds every layout, runs ``make check`` (from commit 77e553d on) and runs ``signoff run signoff/tro.toml``.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - What ran
     - Verdict
   * - ``.ci/run`` at commit d85858c
     - 2
     - 20 s (0.3 minutes)
     - 43 tests, three cells through drc, lvs and pex, the tri-state bench at five corners
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 6200841
     - 2
     - 125 s (2.1 minutes)
     - 146 tests, eight cells through drc, lvs and pex, the tri-state, ring, pair and pair-select benches at five corners, and the decode_swapped fault
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 5e180f1
     - 2
     - 101 s (1.7 minutes)
     - 190 tests, eight cells through drc, lvs and pex with the chosen sensitive tri-state, the same benches at five corners, and the decode_swapped fault
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 968b3ad
     - 2
     - 241 s (4.0 minutes)
     - 231 tests, eight cells through drc, lvs and pex with the 0.41 um sensitive tri-state, the same benches at five corners, and the decode_swapped fault; six loop runs of the sensitivity study shared the machine's other six cores
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 4cd79f0
     - 2
     - 284 s (4.7 minutes)
     - 266 tests, eleven cells through drc, lvs and pex (with length_decoder, sensitivity_decoder and output_buffer), the tri-state, ring, pair, pair-select, strip, decoder and buffer benches at five corners, and the decode_swapped and decoder_swapped faults; three timing runs of the TRO schematic shared the machine's other cores
     - SIGNOFF OPEN

   * - ``.ci/run`` at commit 36f0e83
     - 2
     - 2633 s (43.9 minutes)
     - 274 tests, eleven cells through drc, lvs and pex, every bench above and the six TRO benches on the schematic at five corners (mc 30 samples at tt), and the decode_swapped, decoder_swapped and undersized_tristate faults; helper runs and test runs shared cores 0 and 1 for part of it
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 77e553d
     - 2
     - 2594 s (43.2 minutes)
     - 327 tests, ``make check`` on guarded_delay_cell and tristate_row, thirteen cells through drc, lvs and pex, the same benches, and the four faults with ring_removed; nothing else ran on cores 0 and 1
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 10ad69b
     - 2
     - 2804 s (46.7 minutes)
     - 328 tests and the same set as at 77e553d (drc 237 s, spec 1419 s, faults 1360 s); nothing else ran on the machine
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit 59b0cd5
     - 2
     - 2195 s (36.6 minutes)
     - 332 tests, ``make check`` on guarded_delay_cell, tristate_row and tro, fourteen cells through drc, lvs and pex with the TRO, every bench with the seven TRO benches (span added) on the extracted TRO, and six faults (guard_ring_removed and guard_ring_taps_removed added, undersized_tristate on the span bench); tests, build and ``make check`` 55 s, signoff 2138 s (drc 91 s, spec 1634 s, faults 504 s after the spec). The machine's other six cores ran the rc study and the cost runs of section 4.3 meanwhile.
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit e26238d
     - 2
     - 2171 s (36.2 minutes)
     - 343 tests (the cost script's tests added) and the same set as at 59b0cd5 (drc 83 s, spec 1626 s, faults 483 s); the rc study ran on four of the other cores
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit bf8174a
     - 2
     - 2048 s (34.1 minutes)
     - 446 tests (path, table, depth, accurate-step and OpenSTA tests added), the same signoff set as at e26238d (drc 16 s, spec 1616 s, faults 390 s), ``make path-table`` beside signoff (15 checksums match, tt, 1.20 V, 27 C run again at 71.5442 MHz against 71.5442 MHz) and ``make path-depth`` (both rules hold at every corner); nothing else ran on the machine
     - SIGNOFF OPEN
   * - ``.ci/run`` at commit fee94d5
     - 2
     - 1805 s (30.1 minutes)
     - 450 tests (the checksum tests of ``bench/digest.tcl`` added) and the same set as at bf8174a (drc 14 s, spec 1375 s, faults 391 s); the path table's 15 checksums, now taken by ``sha256sum``, match the header written with Tcl's sha256 package, and tt, 1.20 V, 27 C runs again at 71.5442 MHz against 71.5442 MHz; nothing else ran on the machine
     - SIGNOFF OPEN

   * - ``.ci/run`` at commit f386189
     - 2
     - 4442 s (74.0 minutes)
     - 529 tests and the signoff set with the track bench at five corners (drc 28 s, spec 3779 s, faults 599 s), ``make path-table``, ``make path-depth`` and ``make calibration-check``; the other six cores ran the calibration again and the jitter sizing throughout, so the time is that of a loaded machine and is not held against the 60-minute limit
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 57b217d
     - 2
     - 3542 s (59.0 minutes)
     - 594 tests (the jitter tests added), the same signoff set with the jitter bench at tt (drc 30 s, spec 2931 s, of which the jitter run 530 s of one core, faults 551 s), ``make path-table``, ``make path-depth`` and ``make calibration-check``; one single-stage match run and one short check ran on two other cores for part of the time. The jitter row prints 2.5921 ps over ten periods
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 6d76fca
     - 2
     - not ended: its spec stage alone took 3,511 s (58.5 minutes)
     - the same set as at 57b217d; nothing else ran on the machine. The run was cut off with its session after the spec stage, so its faults and verdict are not known; the over-run was listed (``nonaring:budget:ci_time``)
     - none
   * - ``.ci/run`` at commit ab331b8
     - 2
     - 4485 s (74.8 minutes)
     - 594 tests and the same signoff set with the undersized_tristate fault judged on ``delay_ratio`` (spec 4,237 s, faults 175 s); single-core studies ran beside it for its first 30 minutes and six crossing runs after them, so the time is that of a loaded machine and is not held against the 60-minute limit. Its figures match the run at 6d76fca to every printed digit (span 2.3084 at sf, jitter 2.5921 ps, track_close 17.429 %)
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 78fd233
     - 2
     - 2127 s (35.5 minutes)
     - 636 tests and the same signoff set, with no operating point before the first transient of the TRO decks (from commit 7a2fac3), six jitter periods, the shorter track, mc and jitter windows and the undersized_tristate fault judged on ``delay_ratio`` (from commit ab331b8): drc 20 s, spec 1,948 s, of which the jitter run 249 s of one core, faults 133 s; ``make path-table``, ``make path-depth`` and ``make calibration-check``; nothing else ran on the machine. The figures set beside the run at ab331b8 are the same (span 2.3084 at sf, track_close 17.429 % at ss, mismatch 0.0037456); the jitter row prints 2.5536 ps over six periods
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 960f431
     - 2
     - 4430 s (73.8 minutes)
     - 636 tests and the same signoff set as at 78fd233 with nine jitter periods: drc 49 s, spec 4,173 s, of which the jitter run 609 s of one core (156.2 ns at 3.90 s/ns), faults 174 s; ``make path-table``, ``make path-depth`` and ``make calibration-check``. Nothing else ran on cores 0 and 1, but the machine had been started again before the run and was slower: the Monte Carlo deck of sample 1 at tt, run by hand four times on a free core during the run, took 22.1 to 25.4 s, against about 9.2 s a sample in the run at 78fd233 (277 core-seconds for 30 samples), and the jitter run's 3.90 s/ns compares with 2.13 s/ns there. The time is therefore not held against the 60-minute limit. Its other figures are those of the run at 78fd233 (span 2.3084 at sf, track_close 17.429 % at ss, mismatch 0.0037456); the jitter row prints 2.4952 ps over nine periods (uncertainty 0.62 ps)
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 486a25a
     - 2
     - 3679 s (61.3 minutes)
     - 636 tests and the same signoff set as at 960f431, whose code it keeps (it changes only documents and ``signoff/pending``): drc 264 s, spec 3,457 s, of which the jitter run 510 s of one core (156.2 ns at 3.27 s/ns), faults 141 s; ``make path-table``, ``make path-depth`` and ``make calibration-check``; the only other run was ``tclsh tests/crossings.test`` on another core early in the run. The machine was still slower than at 78fd233: the jitter run's 3.27 s/ns against 2.13 s/ns, and the Monte Carlo deck of sample 1 at tt took 14.6 s on a free core just after the run against about 9.2 s a sample there, so the time is not held against the 60-minute limit. Its figures are those of the run at 960f431 (span 2.3084 at sf, track_close 17.429 % at ss, mismatch 0.0037456, jitter 2.4952 ps over nine periods)
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 7725f70
     - 2
     - 3370 s (56.2 minutes)
     - 636 tests and the same signoff set as at fc86a24 with the undersized_tristate fault judged on the span row again: drc 207 s, spec 2,738 s, faults 559 s, the path table's point 330 s beside the spec; ``make path-depth`` and ``make calibration-check``. Single benches run by hand on up to four other cores and two jitter studies on two more loaded the machine throughout, so the time is that of a loaded machine (section 4.4). The fault is caught at every corner (span at Sensitivity 7 of 1.9268 to 1.9531, Nonaring cell sheet, section 7.4); the other figures are those of the run at 960f431 (span 2.3084 at sf, track_close 17.429 % at ss, jitter 2.4952 ps over nine periods)
     - SIGNOFF PASS
   * - ``.ci/run`` at commit 8ed22a3
     - 2
     - 2560 s (42.7 minutes)
     - 672 tests and the same signoff set with the cuts of section 4.4: drc 97 s, spec 2,083 s, faults 412 s, the path table's point 284 s in the fault stage; ``make path-depth``, ``make calibration-check`` and ``tclsh bench/tro/fault_span.tcl``. Two jitter studies ran on two other cores. Every figure equals the run at 7725f70 except the standby currents and the mismatch figure, within 2.5e-5 and 7e-6 of their values
     - SIGNOFF PASS
   * - ``.ci/run`` at commit be9ae17
     - 2
     - stopped after about 1,310 s, in the spec stage, so that the run below had the machine to itself
     - 687 tests, with the jitter work of commits ab54bd2 to 7103275 merged; two jitter studies ran on two other cores for about its first 20 minutes
     - none
   * - ``.ci/run`` at commit fadb729
     - 2
     - 2480 s (41.3 minutes)
     - 688 tests and the same signoff set as at 8ed22a3 with the jitter work merged and the standby bench's plain Newton try kept: drc 15 s, spec 2,018 s, of which the jitter run 418 s of one core, faults 404 s, the path table's point 352 s in the fault stage; ``make path-depth``, ``make calibration-check`` and ``tclsh bench/tro/fault_span.tcl`` (caught at every corner, 1.9268 to 1.9531). Nothing else ran on the machine. Every figure equals the run at 7725f70 except the mismatch figure, within 7e-6 of its value; jitter 2.4952 ps over nine periods
     - SIGNOFF PASS

Three earlier runs of the same work, on commits of a session that was cut off before they landed, passed with SIGNOFF PASS in 2,721, 2,802 and 2,919 s (45.4 to 48.7 minutes) with nothing else on cores 0 and 1. Their commits do not exist on main; commit f386189 holds the same files. Every open item of these runs stands in ``signoff/pending``. SIGNOFF PASS means that every check of ``signoff`` passed; the project's own rows in ``signoff/pending`` (the stretch rows, the loop standby budget, the jitter sizing's match, the crossings and the second release) remain open, so no release is cut.

4.1 Cost of the TRO benches
---------------------------

The TRO benches of the run at commit 77e553d are listed below, one ngspice run a corner on one core. The seconds are taken from the first and last file times of each run folder, and the simulated time is the ``simulated_ns`` that each bench prints or, for the fixed windows, its transient length.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated ns, tt / ss / ff / sf / fs
     - Seconds, tt / ss / ff / sf / fs
     - Core-seconds
   * - length
     - 5
     - 484 / 729 / 337 / 477 / 486
     - 193 / 205 / 202 / 218 / 193
     - 1011
   * - sensitivity
     - 5
     - 323 / 472 / 224 / 310 / 320
     - 139 / 119 / 119 / 126 / 116
     - 619
   * - startup
     - 5
     - 70 / 91 / 57 / 69 / 70
     - 36 / 30 / 39 / 49 / 40
     - 194
   * - current
     - 5
     - 19.7 each
     - 22 / 12 / 17 / 18 / 16
     - 85
   * - standby
     - 5
     - operating points only
     - 6 / 19 / 7 / 7 / 6
     - 45
   * - mc
     - 30 (tt)
     - 30.2 each
     - 13 to 47 a sample
     - 492
   * - length in the undersized_tristate fault
     - 5
     - 639 / 1037 / 383 / 619 / 649
     - 249 / 471 / 459 / 508 / 535
     - 2222

Spec took 1311 s and faults 1263 s of the run's 2594 s, and signoff started the faults after the spec. The fault's length runs cost twice the clean ones: the undersized cell makes the Sensitivity 0 loop faster, so T0 and with it the step cap are smaller, while the Sensitivity 7 codes run longer.

The run misses the 40 minute design budget by 3.2 minutes and stays within the 60 minute limit. The run at commit 10ad69b, with the same benches and a quiet machine, took 2804 s (46.7 minutes), so two runs of the same set differ by 8 %. Three cuts were tried and rejected, with every code, corner and row kept:

* No settling period (measuring from the first rising edge). The length bench at every corner printed the first period beside the measured one: they differ by -0.79 to +1.31 % at tt, -1.68 to +0.64 % at ss, -0.62 to +0.45 % at ff, -0.95 to +2.83 % at sf and -0.46 to +1.19 % at fs, more than the 0.1 % to which the figures are compared.
* A step cap for each code of T0 / 25 times the code's loop length with every cell counted as nominal (2.47 T0 / 25 at Length 7). The length run at fs took 211 s against 193 s, so the cost did not fall, because ngspice's own step control sets most steps at the edges. The figures worsened: span 2.468 to 2.529 against 2.307 in the long form at tt, and the Sensitivity steps at Length 7 came out at exactly 2.0 % (tt) and 1.0 % (ss), a sign of the step quantising the period.

* ngspice's KLU solver in place of its default Sparse 1.3 (``options = "klu"`` under ``[spice]``). Side by side on one core each, it ran the length bench at ss in 178 s against 213 s and at ff in 200 s against 218 s, with every printed figure the same to the last digit. In a CI run at commit 5199918, stopped after the spec, the spec still took 1306 s, and its runs summed to 2607 core-seconds against 2590 at 77e553d (length 954 against 1011, sensitivity 683 against 619), so the gain did not hold over the whole set and the default solver was restored.

Trimming the probe (30 ns) and the mc window (30.2 ns) to the 2.6 periods that the measures need would save about 3 % of the spec time and was not tried.

4.2 Short form against long form
--------------------------------

The long form halves the step cap of the short form until no frequency moves by more than 0.1 %. The length bench was run with ``signoff sim signoff/tro.toml length --schematic --corner C`` at caps of T0 / 50, T0 / 100 and T0 / 200 at tt and ss; the short form is the run at commit 77e553d (T0 / 25). The table gives each figure and the short form's difference from T0 / 200.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, T0 / 25
     - tt, T0 / 50 / 100 / 200
     - tt, difference
     - ss, T0 / 25
     - ss, T0 / 50 / 100 / 200
     - ss, difference
   * - freq00 (MHz)
     - 268.85
     - 284.53 / 286.49 / 287.47
     - -6.5 %
     - 170.39
     - 175.73 / 177.70 / 178.12
     - -4.3 %
   * - freq77 (MHz)
     - 73.81
     - 75.28 / 75.61 / 75.72
     - -2.5 %
     - 45.58
     - 46.37 / 46.55 / 46.60
     - -2.2 %
   * - span
     - 2.316
     - 2.309 / 2.308 / 2.307
     - +0.4 %
     - 2.317
     - 2.310 / 2.305 / 2.304
     - +0.5 %
   * - min_step_pct
     - 5.30
     - 5.09 / 5.14 / 5.11
     - +0.19 points
     - 5.50
     - 5.11 / 5.10 / 5.12
     - +0.38 points

From T0 / 100 to T0 / 200 freq00 still moved by 0.34 % at tt, so the long form has not converged to 0.1 %; by the trend T0 / 800 would be needed, and it was not run. The short form reads every frequency low, by up to 6.5 % at Length 0, and the span and the smallest step a little high. Against the rows' margins (span 0.30 above its 2.0, the smallest step 4.6 points above its 0.5 %) the differences are small, but the calibration and the track rows must not take frequencies from the short form.

4.3 Cost of the extracted TRO
-----------------------------

The flat extracted TRO (capacitance only, 1,026 devices and 3,076 capacitors) was run on one core at ss, 1.08 V, 125 C, Length 7, Sensitivity 7, for 100 ns, beside its schematic, with ``bench/cost/time_tro.sh VIEW CAP 7`` (``bench/cost/tro_77.spice``), core 7 of the machine; the other cores ran the rc study and, for the first runs, the CI run. The extracted netlist is that of the ``signoff run`` at the work tree of commit 59b0cd5.

.. list-table::
   :header-rows: 1

   * - Step cap
     - Schematic: seconds, s per simulated ns, MHz
     - Extracted: seconds, s per simulated ns, MHz
     - Extracted over schematic
   * - 20 ps
     - 117.2, 1.172, 46.603
     - 124.5, 1.245, 34.767
     - 1.06
   * - 50 ps, first pair
     - 51.7, 0.517, 46.572
     - 69.1, 0.691, 34.756
     - 1.34
   * - 50 ps, again on a quieter machine
     - 44.2, 0.442, 46.572
     - 49.9, 0.499, 34.756
     - 1.13
   * - 100 ps
     - 44.8, 0.448, 46.427
     - 45.3, 0.453, 34.710
     - 1.01

Per simulated ns the extracted TRO costs 1.01 to 1.34 times the schematic, and the extracted deck's two runs at 50 ps took 69.1 and 49.9 s as the machine's load changed, so the ratio is known only to that. The extracted loop runs 25 % slower (34.76 against 46.57 MHz at 50 ps), so it has fewer edges per ns, which offsets its larger netlist. The schematic's 50 ps run took 72.8 s in DR-9's measurement on the machine of that time.

The TRO benches of the CI run at commit 59b0cd5 are listed below as in section 4.1, one ngspice run a corner on one core, seconds from the first and last file times of each run folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated ns, tt / ss / ff / sf / fs
     - Seconds, tt / ss / ff / sf / fs
     - Core-seconds (schematic, 77e553d)
   * - span
     - 5
     - 201 / 301 / 144 / 200 / 200
     - 76 / 84 / 95 / 95 / 85
     - 435 (new)
   * - length
     - 5
     - 615 / 953 / 421 / 613 / 607
     - 236 / 226 / 229 / 242 / 214
     - 1148 (1011)
   * - sensitivity
     - 5
     - 398 / 613 / 279 / 408 / 401
     - 141 / 150 / 150 / 145 / 115
     - 701 (619)
   * - startup
     - 5
     - 81 / 111 / 64 / 81 / 81
     - 32 / 32 / 36 / 48 / 34
     - 182 (194)
   * - current
     - 5
     - 19.7 each
     - 12 / 13 / 13 / 15 / 13
     - 65 (85)
   * - standby
     - 5
     - operating points only
     - 6 / 18 / 7 / 8 / 6
     - 45 (45)
   * - mc
     - 30 (tt)
     - 42.2 each
     - 14 to 46 a sample
     - 525 (492)
   * - span in the undersized_tristate fault
     - 5
     - 244 / 637 / 169 / 244 / 246
     - 173 / 92 / 162 / 157 / 159
     - 743 (2222 for the length runs)

At ss the fault's (7, 0) window (Sensitivity 7, Length 0) was too short for the undersized cell and was run once more at three times its length (``retry70`` in its log), which the 637 ns show. The spec took 1634 s and the faults 504 s of the run's 2195 s (36.6 minutes), within the 40 minute design budget, so ``nonaring:budget:ci_time`` is removed from ``signoff/pending``. No cut was tried in this run: the benches already take one settling and one measured period, and running the codes of one Sensitivity in one transient, with EN low across each step, was not tried. The 25 track runs at the accurate step (DR-17) are not built, and their cost is not in these figures.

4.4 Cost of a CI run with the span fault
----------------------------------------

With the ``undersized_tristate`` fault judged on the span row again, ``.ci/run`` was run on a clean clone at commit 7725f70, before the cuts below, and at commits 8ed22a3 and fadb729, after them, each with ``taskset -c 0,1 env CI=true HOME=<empty> bash .ci/run`` beside a copy of the shared folder. Other cores of the machine were busy in the first two: at 7725f70 with single benches run by hand on up to four cores and two jitter studies on two more, at 8ed22a3 with the two jitter studies alone. Nothing else ran during the run at fadb729, which adds only the jitter work of section 7.6 of the cell sheet and its pending rows. The spec stages of the runs at 8ed22a3 and fadb729 took 4,040 and 3,915 core-seconds, so the two jitter studies slowed the CI cores by a few percent at most. The idle machine of the run at commit fc86a24 (1,947 s without the span fault) was faster again, so its time is not set against these. The seconds of a bench run are those from the birth to the last write of its ngspice log (``run.log``, or ``command.log`` for a command bench), summed over its corners; a fault's are those of its folder's first and last file. The table gives where the time goes.

.. list-table::
   :header-rows: 1

   * - Part
     - 7725f70
     - 8ed22a3
     - fadb729
   * - tests, build and ``make check``, before signoff (wall)
     - 33 s, 39 s
     - 27 s, 38 s
     - 26 s, 31 s
   * - drc, lvs, pex (signoff's own times, beside the spec)
     - 207 s, 15 s, 15 s
     - 97 s, 8 s, 8 s
     - 15 s, 10 s, 10 s
   * - span, tt / ss / ff / sf / fs (core-seconds)
     - 179 / 176 / 151 / 145 / 66 (717)
     - 80 / 80 / 76 / 73 / 71 (380)
     - 59 / 66 / 59 / 67 / 60 (311)
   * - length
     - 200 / 211 / 195 / 218 / 186 (1,010)
     - 167 / 166 / 169 / 190 / 177 (869)
     - 171 / 178 / 158 / 169 / 162 (838)
   * - sensitivity
     - 132 / 145 / 146 / 159 / 144 (726)
     - 111 / 120 / 121 / 133 / 121 (606)
     - 108 / 117 / 113 / 118 / 108 (564)
   * - startup
     - 34 / 33 / 39 / 48 / 39 (193)
     - 31 / 27 / 34 / 33 / 32 (157)
     - 27 / 28 / 30 / 31 / 29 (145)
   * - current
     - 14 / 13 / 16 / 20 / 15 (78)
     - 10 / 10 / 11 / 12 / 10 (53)
     - 10 / 10 / 11 / 11 / 11 (53)
   * - standby
     - 8 / 20 / 9 / 9 / 7 (53)
     - 5 / 18 / 5 / 5 / 6 (39)
     - 6 / 19 / 7 / 8 / 8 (48)
   * - mc, 30 samples at tt
     - 12 to 28 a sample (457)
     - 10 to 18 a sample (378)
     - 10 to 18 a sample (396)
   * - track, five supplies a corner
     - 316 / 333 / 305 / 307 / 307 (1,568)
     - 203 / 209 / 185 / 191 / 190 (978)
     - 198 / 204 / 191 / 199 / 189 (981)
   * - jitter, nine periods at tt
     - 443
     - 418
     - 418
   * - cell benches (tristate, ring, pair, pair_select, strip, decoder, buffer)
     - 168
     - 162
     - 161
   * - spec stage (signoff's time, wall)
     - 2,738 s (5,413 core-seconds)
     - 2,083 s (4,040 core-seconds)
     - 2,018 s (3,915 core-seconds)
   * - ``undersized_tristate``: copy, build, extraction and five span runs
     - 472 s (span runs 90 / 113 / 88 / 82 / 89)
     - 411 s (span runs 104 / 73 / 107 / 57 / 59)
     - 404 s (span runs 117 / 77 / 75 / 62 / 61)
   * - the other five faults, their times summed
     - 153 s
     - 241 s
     - 271 s
   * - fault stage (signoff's time, wall)
     - 559 s
     - 412 s
     - 404 s
   * - path table point, one core
     - 330 s, beside the spec stage
     - 284 s, in the fault stage
     - 352 s, in the fault stage
   * - path depth and code table checks
     - under 1 s
     - under 1 s
     - under 1 s
   * - whole run
     - 3,370 s (56.2 minutes)
     - 2,560 s (42.7 minutes)
     - 2,480 s (41.3 minutes)

The cuts keep every code, corner, row, fault, mismatch sample and jitter period. Every figure that signoff records in the run at fadb729 (``spec/values.csv``) equals that of the run at 7725f70 to its last digit, except the mismatch figure, which moved by 7e-6 of its value through one sample (Nonaring cell sheet, section 7.2); in the run at 8ed22a3 the standby currents moved too, by up to 2.5e-5, and from commit 0b486a8 the standby bench keeps ngspice's plain Newton try. The cuts are:

* The track bench takes the probe period of code (0, 0) from the TRO sweep of the same netlist and runs the code alone, two transients fewer in each of its 25 runs; at tt, 1.08 V the simulated time fell from 108.4 to 56.3 ns with the same frequencies to every printed digit (Nonaring TRO calibration, section 7).
* The windows of the length, sensitivity and span benches follow the period measured at the code before, scaled by the cell model; the probes of these benches and of the startup bench run 20 ns instead of 30 at 1.2 V and above, and the mc window ends at 33.2 ns instead of 36.2. At tt the span bench simulates 194.5 ns instead of 201.1, the length bench 540.6 instead of 614.9, the sensitivity bench 372.0 instead of 398.0 and the startup bench 71.4 instead of 81.4 (runs at fadb729 and 7725f70), with the same frequencies.
* The TRO's transient decks skip ngspice's plain Newton try, which failed at every operating point seen and cost 101 of its 341 iterations.
* The span bench counts a sensitive cell as six nominal ones in its first Sensitivity 7 window, so the fault's span run at ss needs no retry (73 s against 113 s).
* ``undersized_tristate`` is the first fault entry, so its span runs start with the fault stage, and the path table's point runs in that stage beside the faults, not beside the spec stage.

Three other cuts were weighed and not made. Stepping the codes of the length and sensitivity benches inside one transient with EN-low gaps saves each code's operating point, now 240 Newton iterations, but each gap must last until the longest loop has settled, about half a period of the code before it, which at the short form's cap of T0 / 25 and the 6.8 iterations a time point that the span bench shows (ngspice's ``rusage``, tt) costs about as much; it would also start each code from the end of a gap instead of its operating point, which moves the figures. The span bench's four codes and the sensitivity bench's two Length 7 end codes are run again by the length bench at the same cap, about a quarter of those three benches' runs, but signoff runs each bench on its own and holds each row to its own bench's print, so sharing them would need a cache between benches. A faster solver cannot help much, because the span bench at tt spends 58.7 of its 67.3 s loading the PSP devices and 7 s in factor and solve, as the KLU trial of section 4.1 found.

The run at fadb729 took 2,480 s (41.3 minutes), over the 32 minutes that would leave release 2's eight (DR-23) inside the 40-minute design budget, and over the design budget itself; the 60-minute limit holds. What is left is the spec stage's 3,915 core-seconds on two cores, of which the track bench's 25 runs at the accurate step take 981, the length bench 838, the sensitivity bench 564, the jitter run 418 and the 30 mismatch samples 396, and the fault stage's 404 s, in which signoff makes the fault's five span runs one after another on one core. The budget is listed in ``signoff/pending`` (``nonaring:budget:ci_time``).

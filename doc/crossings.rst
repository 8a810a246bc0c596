===================
Nonaring crossings
===================

Sign-off pairs the slow process with low supply and heat (ss, 1.08 V, 125 C) and the fast process with high supply and cold (ff, 1.32 V, -40 C). The specification's ranges, 1.08 to 1.32 V, -40 to 125 C and five process corners, also allow the crossings, where a block can stop working while every sign-off corner passes. Each block's shortest bench is run once at the crossings, outside CI (Nonaring architecture, section 9.4). The tables of section 4 are generated; this text is written by hand and cites the runs that made each figure.

1 Crossings and benches
=======================

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - Why
   * - ``ss_cold_low``, ``ss_cold_high``
     - ss at -40 C, 1.08 and 1.32 V
     - slow and cold, at both supply ends
   * - ``ff_hot_low``, ``ff_hot_high``
     - ff at 125 C, 1.08 and 1.32 V
     - fast and hot at low supply; hot leakage at high supply
   * - ``sf_low_cold``, ``sf_low_hot``, ``fs_low_cold``, ``fs_low_hot``
     - sf and fs at 1.08 V, at -40 C and at 125 C
     - the skewed corners at the low supply and both temperature ends
   * - ``rc_ff``, ``rc_ss``
     - the ff and ss sign-off corners with ``rc`` extraction (``signoff/tro_rc.toml``)
     - passives against transistors: the TRO has no resistor or capacitor device, so its passives are the extracted wires

Every crossing runs the benches of the tri-state inverter (``tristate``), the delay-cell ring (``ring``), the delay pair (``pair``, ``pair_select``, ``strip``), both decoders (``decoder``) and the output buffer (``buffer``), and the TRO's startup bench (Length 0 and 7), span bench and standby bench. The standby bench is an operating point and cannot show a loop that fails to start; its figure is reported beside the standby row, which is specified at 27 C. The sf and fs crossings also run the track bench at the corner's calibrated code (``calibration/codes.tcl``), at the crossing's temperature and at the five supplies from 1.08 to 1.32 V.

``tclsh bench/crossings/crossings.tcl run -jobs N`` makes each run with ``signoff sim CONFIG BENCH --corner P --at vdd=V --at temp=T --out build/crossings/CROSSING/BENCH -j 1`` on the extracted netlists, at most N at once, and keeps each run's exit status, wall time and output in ``build/crossings/CROSSING/BENCH.txt``; a stopped run resumes with the runs that have no such file. ``tclsh bench/crossings/crossings.tcl report`` judges every kept run and writes ``doc/crossings_tables.rst``, which section 4 includes. A figure is held against its row's limit in ``signoff/tro.toml`` or the specification: the script reads signoff's row line, works out met or missed from the value and the printed limit, and fails when that disagrees with signoff's word, when a row has no line, when a run's exit status is not explained by its rows, or when a line cannot be read. A row specified at 27 C (the strip, decoder, buffer and standby currents) is reported beside its limit at a crossing at another temperature, not judged. The ``rc`` crossings keep the sign-off corner's own supply and temperature, where those rows are taken at 27 C as in sign-off, and are judged.

2 Cost at ss, -40 C, and the solver
===================================

A first look found the extracted TRO at ss, -40 C costing about 29 times a tt run. The probe of code (0, 0) that every accurate-step deck starts with (30 ns at a 200 ps cap) was run on one core with ngspice's statistics (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Condition, solver
     - Time points (rejected)
     - Newton iterations, transient / all
     - Analysis time
     - CLK crossings 2 and 3 (50 %)
   * - tt, 1.20 V, 27 C, default (sparse)
     - 215 (25)
     - 1,662 / 2,344
     - 19.4 s
     - 7.749252 ns, 12.65029 ns
   * - ss, 1.08 V, -40 C, default (sparse)
     - 198 (16)
     - 1,130 / 2,116
     - 486.9 s
     - 12.62265 ns, 20.63447 ns
   * - ss, 1.08 V, -40 C, KLU
     - 198 (16)
     - 1,130 / 1,920
     - 15.1 s
     - 12.62265 ns, 20.63447 ns

The cold slow run takes fewer time points and fewer iterations than tt, so the step control is not the cause: each iteration costs about 25 times as much. A ``perf`` profile of the first minute put 41 % of the samples at one address of ngspice's own code and 1.4 % in the PSP model's evaluation, and a run with the processor's flush-to-zero and denormals-are-zero modes set took 439 s, so denormal arithmetic is not the cause either. With KLU in place of the default sparse solver the same run took 15.1 s with the same crossings to all seven printed digits: the default solver's factorisation is what costs, at this condition only.

The same holds for the wires: the probe on the ``rc``-extracted TRO at tt took 770 s with the default solver and 60 s with KLU, the crossings agreeing within 0.07 ps (12.66274 against 12.66267 ns); the extracted TRO with ``rc`` has 13,779 resistors. At tt on the capacitance-only TRO the two solvers cost about the same, and KLU gave the span bench's figure and the startup bench's figure at tt equal to the default solver's to every printed digit (span 2.3269802289, startup 0.0748706 periods, ``signoff sim signoff/crossings.toml span startup --corner tt`` against the CI run at commit ab331b8).

The TRO's crossing runs (startup, span, standby and track) therefore use ``signoff/crossings.toml`` and ``signoff/crossings_rc.toml``, which add KLU to ``signoff/tro.toml`` and ``signoff/tro_rc.toml``. The cells' benches keep the default solver: with KLU the decoder bench's operating point failed at ss, 1.08 V, -40 C. With KLU the ss, -40 C span run took 128 s and its startup run 63 s, against 128 s and 69 s for the same benches at tt (each on one core, with seven other runs on the machine, at commit ab331b8). Sign-off keeps the default solver.

The standby bench first ran under the default solver, at commit 0cce2a7. At ss, 1.08 V, -40 C it gave no figure: ngspice's gmin stepping and source stepping both failed, and its transient operating point had not ended when signoff stopped the run after 30 minutes. Under KLU the same operating point took 8 s (0.4749 nA): its first Newton attempt reported a singular matrix at ``xtro.xpair3_f_en0s`` (an enable of the third delay pair, the output of a decode inverter), and dynamic gmin stepping then converged. Why the default solver fails there was not studied. At the other nine crossings the two solvers gave the same figure within 0.06 % (the widest gap 0.83293 against 0.83338 nA at the ss wiring crossing; 1,260.8 nA under both at ff, 1.32 V, 125 C), so the standby bench joined the KLU runs at commit 20ab3d7 and section 4 shows its KLU figures.

3 Judgement
===========

Every crossing ran (the runs of section 4: the standby runs at commit 20ab3d7 and the rest at commit 0cce2a7, whose layouts, benches and configurations are those of 20ab3d7 except for the standby bench's solver; the same runs at commit ab331b8 gave the same figures to every printed digit). The TRO oscillates and starts at every crossing, including ss at -40 C and both wiring crossings: start-up takes at most 0.082 periods (ff, 1.32 V, 125 C) against 3, and the span is at least 2.22 (ff, 1.32 V, 125 C) against 2.0. The decoders and the delay pair give no logic error anywhere, the buffer's edge is at most 95.5 ps against 150 ps and its load ratio at most 0.643 against 1, and at the sf and fs crossings the calibrated code stays below its path (least margin 1.43 % at sf, -40 C, against 0). The track_close stretch row misses at the hot skewed crossings (21.4 % at sf, 18.6 % at fs, against 10 %), as it does at the sign-off corners (``nonaring:spec:track_close``).

Three cell rows miss:

* ``tristate_leakage`` (at most 600 pA, a project row held at every sign-off corner) misses at every hot crossing: 12.76 nA at ff, 1.08 V, 125 C, 15.07 nA at ff, 1.32 V, 125 C, 5.58 nA at sf and 1.37 nA at fs, both at 1.08 V and 125 C. The row's worst sign-off corner is ss at 125 C (390 pA); the fast or skewed process at 125 C leaks ten to forty times that through the disabled output's off devices. The loop still starts and spans at those crossings.
* ``delay_ratio`` (1.5 to 2.5, DR-4) falls below 1.5 at every cold crossing except ff: 1.340 at ss, 1.08 V, 1.495 at ss, 1.32 V, 1.439 at sf and 1.402 at fs, all at -40 C. It reaches 2.11 at ff, 1.32 V, 125 C, inside its upper bound. The sensitive cell, with its long input devices, slows less than the nominal cell when cold; why was not studied.
* ``pair_select`` (at least 1.3) misses at the same cold crossings for the same reason: 1.177, 1.298, 1.192 and 1.198.

The rows that these two ratios guard still hold at the TRO there. ``signoff sim signoff/crossings.toml sensitivity --corner P --at vdd=V --at temp=-40`` gave a smallest Sensitivity step of 1.72 % at ss, 1.08 V, 2.84 % at ss, 1.32 V, 2.64 % at sf and 2.57 % at fs, against 0.5 % (one run each, at the working tree of commit ab331b8), and the span holds above 2.37 at every cold crossing.

None of the three was mended. Raising the cold ratio means a longer or narrower input device in the sensitive tri-state, which moves every TRO frequency, so the layouts, the extraction and the calibration (about nine core-hours) would have to be made again, and the hot ratio must stay under 2.5 (2.11 at ff, 125 C leaves a factor of 1.18, and 1.5 / 1.34 needs 1.12). Lowering the hot leakage needs longer or stacked off devices in the tri-state, which slows the loop everywhere. Each miss is listed in ``signoff/pending`` with its figures (``nonaring:crossing:tristate_leakage``, ``nonaring:crossing:delay_ratio``, ``nonaring:crossing:pair_select``) and has a row in the review table (design review, section 1). No row was eased.

The currents of the rows specified at 27 C, reported at the hot crossings: the strips 502 nA, the decoders 146 nA and the buffer 98 nA at ff, 1.32 V, 125 C, against 15, 10 and 10 nA at 27 C. The TRO's standby current reaches 1,261 nA at ff, 1.32 V, 125 C, 1,088 nA at ff, 1.08 V, 278 nA at sf and 223 nA at fs, both 1.08 V, 125 C, against the row's 100 nA at ff, 1.32 V, 27 C; it is at most 2.41 nA at every cold crossing. With the wires' resistance at the ff sign-off corner, where the row is judged, it is 53.0 nA.

4 Tables
========

.. include:: crossings_tables.rst

===================================
Nonaring sensitive delay cell study
===================================

1 Delay cell
============

The delay cell of the TRO is a 2:1 inverting multiplexer of four tri-state inverters that share the output Y: a nominal and a sensitive tri-state on D0, and the same pair on D1. Exactly one of the four is enabled. The nominal tri-state is ``tristate_inverter`` (Nonaring cell sheet). The study chooses a sensitive tri-state that is the same circuit at 56 % of the nominal width, all four devices at minimum length, so it is a weaker copy of the nominal tri-state. It is named ``weak_w028`` in the study and is drawn as ``tristate_sensitive`` (Nonaring cell sheet). Section 8 gives the reasons for the choice.

The devices of the sensitive tri-state are listed below, in the order of ``netlist/tristate_inverter.spice``.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - W/L (um)
   * - xmn1
     - nmid
     - A
     - VSS
     - 0.28/0.13
   * - xmn2
     - Y
     - EN
     - nmid
     - 0.28/0.13
   * - xmp1
     - pmid
     - A
     - VDD
     - 0.56/0.13
   * - xmp2
     - Y
     - ENB
     - pmid
     - 0.56/0.13

The figures of the delay cell with this tri-state are summarized below. Each comes from a table of sections 4 to 8, which names its command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - Delay ratio r, five corners at their own supply
     - 1.555 (ff) to 1.623 (ss)
     - 1.5 to 2.5
   * - Span at Sensitivity 7, base of 4 pairs
     - 2.225 or more (least at ss)
     - 2.2 or more (DR-4)
   * - Span at Sensitivity 0
     - 2.474
     - 2.0 or more
   * - S of the sensitive ring
     - 1.838 to 1.921 /V
     -
   * - S of the nominal ring
     - 1.799 to 1.867 /V
     -
   * - Gate area of the delay cell (sum of W x L)
     - 1.217 um2
     -
   * - Idle cell current at ff, 1.32 V, 27 C
     - 727 pA (D1 at the D0 level), 1086 pA (D1 at the other level)
     -

The loop keeps its base of four pairs (k = 4 + L), since the span at Sensitivity 7 holds at every corner.

2 Variants
==========

Ten sensitive tri-states were simulated, in four families. Each is a single-threshold circuit of sg13_lv_nmos and sg13_lv_pmos, with the input devices next to the rail and the enable device next to Y on each side.

.. list-table::
   :header-rows: 1

   * - Variant
     - Devices per side
     - NMOS W (um)
     - PMOS W (um)
     - L (um)
   * - stack
     - two input devices and the enable device
     - 0.50
     - 1.00
     - 0.13
   * - stack_w15
     - two input devices and the enable device
     - 0.75
     - 1.50
     - 0.13
   * - long_l020, long_l026, long_l035
     - input and enable device
     - 0.50
     - 1.00
     - input 0.20, 0.26 or 0.35, enable 0.13
   * - narrow_w025, narrow_w022, narrow_w020
     - input and enable device
     - input 0.25, 0.22 or 0.20, enable 0.50
     - input 0.50, 0.44 or 0.40, enable 1.00
     - 0.13
   * - weak_w030, weak_w028
     - input and enable device
     - 0.30 or 0.28
     - 0.60 or 0.56
     - 0.13

The narrow family narrows only the input devices, and the weak family narrows all four. Width and length of each variant are given in ``bench/sensitivity/decks.tcl``, which writes its subcircuit into every deck.

3 Testbench
===========

The delay is taken from a ring of nine delay cells. In the nominal ring the D0 nominal tri-state of every cell is enabled, and in the sensitive ring the D0 sensitive tri-state. The D1 tri-states are disabled, with their inputs at VSS. Every ring node also drives the D1 nominal and D1 sensitive tri-states of a return cell, disabled, whose output is held at VDD by a source as the return cell's enabled D0 tri-state holds it in the loop. Each node therefore carries its own four drains and four tri-state inputs, as a forward cell output does in the loop. Note that the sensitive variant loads the nominal ring as well, so the nominal delay differs from variant to variant.

The ring starts from alternating initial conditions on its nodes. The transient runs with a fixed 5 ps step, two periods are left to settle, and four periods are measured at one node. The mean cell delay is t = 1 / (2 x 9 x f). The rise and fall delays of one stage are measured as well, and the supply current is averaged over the measured periods. The 5 ps step was set from a trial deck run once at ss apart from the study script, in which 1, 2 and 5 ps steps gave the same frequency within 0.002 %.

The figures are defined as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - S
     - ln(f(1.32 V) / f(1.08 V)) / 0.24 V, at the corner's process and temperature
   * - r
     - t_sensitive / t_nominal, both from the rings of one variant at the corner's own supply
   * - Span at Sensitivity s
     - half period of the loop at Length 7 over that at Length 0, with pairs 1 to s sensitive and the NAND as 1.5 nominal cell delays

With a base of four pairs, the span at Sensitivity 7 is (9.5 + 14r) / (1.5 + 8r), which needs r of 1.722 or less for 2.2. With a base of three pairs it is (7.5 + 14r) / (1.5 + 6r), which stays above 2.5 for any r from 1.5 to 2.5. The ring frequency already averages the two edges, as the loop does, so r and the span need no separate edge term.

The idle cell current is read from an operating point of one cell per state. The enabled tri-state (nominal or sensitive) holds Y high or low, and D1 sits either at the D0 level or at the other level. Every cell has its own supply and its own source for the inputs held high, and the figure is the sum of the two, because gate current into a high input is drawn from VDD through the driving cell in the loop. The figure given per condition is the mean of Y high and Y low, for the enabled tri-state that draws more. D1 at the D0 level is the state of the return cells in a stopped loop, since a return cell's D0 and D1 inputs are an even number of stages apart.

The commands below make every figure of this study. All run from the top of the work tree, with at most three ngspice processes at once, each on one thread.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``tclsh bench/sensitivity/study.tcl run``
     - decks, ``.spiceinit`` and logs in ``build/sensitivity/runs/`` (26 rings per variant and six leakage decks)
   * - ``tclsh bench/sensitivity/study.tcl mixed weak_w028``
     - the mixed rings of section 10
   * - ``tclsh bench/sensitivity/study.tcl report``
     - every table of sections 4 to 11 as RST, from the logs
   * - ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/run.tcl bench/sensitivity/layout.tcl``
     - drawn width and height of each variant that one generator stack can draw

The script that reads the logs (``bench/sensitivity/figures.tcl``) fails on a missing or garbled figure and on any failed measure, and ``tests/sensitivity.test`` holds its cases.

4 Delay ratio and span
======================

The ratio r at each corner's own supply is given below, from ``tclsh bench/sensitivity/study.tcl report``.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - stack
     - 1.668
     - 1.660
     - 1.685
     - 1.659
     - 1.674
   * - stack_w15
     - 1.165
     - 1.148
     - 1.186
     - 1.154
     - 1.172
   * - long_l020
     - 1.171
     - 1.164
     - 1.185
     - 1.185
     - 1.157
   * - long_l026
     - 1.313
     - 1.312
     - 1.329
     - 1.333
     - 1.294
   * - long_l035
     - 1.536
     - 1.546
     - 1.552
     - 1.561
     - 1.512
   * - narrow_w025
     - 1.505
     - 1.530
     - 1.487
     - 1.515
     - 1.500
   * - narrow_w022
     - 1.615
     - 1.649
     - 1.590
     - 1.627
     - 1.610
   * - narrow_w020
     - 1.693
     - 1.734
     - 1.663
     - 1.706
     - 1.688
   * - weak_w030
     - 1.508
     - 1.537
     - 1.482
     - 1.514
     - 1.505
   * - weak_w028
     - 1.587
     - 1.623
     - 1.555
     - 1.594
     - 1.583

r hardly moves across the corners (by 1.6 % for stack and 4.4 % for weak_w028), because every variant is built of the same devices as the nominal tri-state. The narrow window of 1.5 to 1.722 is therefore reachable, and four variants hold it at every corner. The span at Sensitivity 7 with the base of four pairs follows, from the same command.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - stack
     - 2.213
     - 2.215
     - 2.209
     - 2.215
     - 2.212
   * - stack_w15
     - 2.386
     - 2.394
     - 2.376
     - 2.390
     - 2.382
   * - long_l020
     - 2.383
     - 2.386
     - 2.376
     - 2.376
     - 2.389
   * - long_l026
     - 2.323
     - 2.323
     - 2.317
     - 2.315
     - 2.330
   * - long_l035
     - 2.249
     - 2.246
     - 2.244
     - 2.241
     - 2.256
   * - narrow_w025
     - 2.258
     - 2.250
     - 2.263
     - 2.255
     - 2.259
   * - narrow_w022
     - 2.227
     - 2.218
     - 2.233
     - 2.224
     - 2.228
   * - narrow_w020
     - 2.207
     - 2.197
     - 2.214
     - 2.204
     - 2.208
   * - weak_w030
     - 2.257
     - 2.248
     - 2.265
     - 2.255
     - 2.258
   * - weak_w028
     - 2.234
     - 2.225
     - 2.243
     - 2.232
     - 2.235

The span at Sensitivity 0 is 23.5 / 9.5 = 2.474 for every variant and corner. Each variant's bounds are collected below, from the same command, with the fallback of a base of three pairs.

.. list-table::
   :header-rows: 1

   * - Variant
     - Least r
     - Largest r
     - Least span at Sensitivity 7
     - Base of 4 pairs
     - Base of 3 pairs
   * - stack
     - 1.659 (sf)
     - 1.685 (ff)
     - 2.209 (ff)
     - holds
     - holds
   * - stack_w15
     - 1.148 (ss)
     - 1.186 (ff)
     - 2.376 (ff)
     - fails
     - fails
   * - long_l020
     - 1.157 (fs)
     - 1.185 (sf)
     - 2.376 (sf)
     - fails
     - fails
   * - long_l026
     - 1.294 (fs)
     - 1.333 (sf)
     - 2.315 (sf)
     - fails
     - fails
   * - long_l035
     - 1.512 (fs)
     - 1.561 (sf)
     - 2.241 (sf)
     - holds
     - holds
   * - narrow_w025
     - 1.487 (ff)
     - 1.530 (ss)
     - 2.250 (ss)
     - fails
     - fails
   * - narrow_w022
     - 1.590 (ff)
     - 1.649 (ss)
     - 2.218 (ss)
     - holds
     - holds
   * - narrow_w020
     - 1.663 (ff)
     - 1.734 (ss)
     - 2.197 (ss)
     - fails
     - holds
   * - weak_w030
     - 1.482 (ff)
     - 1.537 (ss)
     - 2.248 (ss)
     - fails
     - fails
   * - weak_w028
     - 1.555 (ff)
     - 1.623 (ss)
     - 2.225 (ss)
     - holds
     - holds

The fallback is not needed. With a base of three pairs the span at Sensitivity 7 of weak_w028 would be 2.689 to 2.703.

5 Supply sensitivity
====================

S of the nominal and of the sensitive ring of each variant is given below, from ``tclsh bench/sensitivity/study.tcl report``.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - stack
     - 1.827 / 1.820
     - 1.791 / 1.800
     - 1.798 / 1.775
     - 1.855 / 1.859
     - 1.826 / 1.811
   * - stack_w15
     - 1.829 / 1.785
     - 1.794 / 1.761
     - 1.798 / 1.748
     - 1.857 / 1.819
     - 1.828 / 1.781
   * - long_l020
     - 1.831 / 1.654
     - 1.793 / 1.624
     - 1.804 / 1.611
     - 1.857 / 1.666
     - 1.831 / 1.660
   * - long_l026
     - 1.821 / 1.563
     - 1.784 / 1.540
     - 1.794 / 1.512
     - 1.847 / 1.570
     - 1.822 / 1.574
   * - long_l035
     - 1.811 / 1.478
     - 1.775 / 1.462
     - 1.786 / 1.419
     - 1.837 / 1.479
     - 1.813 / 1.493
   * - narrow_w025
     - 1.859 / 1.843
     - 1.819 / 1.821
     - 1.831 / 1.796
     - 1.887 / 1.872
     - 1.858 / 1.842
   * - narrow_w022
     - 1.860 / 1.835
     - 1.820 / 1.820
     - 1.832 / 1.780
     - 1.888 / 1.861
     - 1.859 / 1.836
   * - narrow_w020
     - 1.861 / 1.824
     - 1.820 / 1.815
     - 1.833 / 1.764
     - 1.889 / 1.847
     - 1.859 / 1.829
   * - weak_w030
     - 1.840 / 1.887
     - 1.800 / 1.863
     - 1.813 / 1.839
     - 1.868 / 1.918
     - 1.838 / 1.885
   * - weak_w028
     - 1.839 / 1.890
     - 1.799 / 1.869
     - 1.812 / 1.838
     - 1.867 / 1.921
     - 1.837 / 1.888

No single-threshold variant makes the cell much more sensitive to the supply. Longer input devices lower S, by 9 to 21 % against their own nominal ring (to 1.42 to 1.49 /V at 0.35 um), because the kit's LV devices have their highest threshold at the minimum length. Stacks and narrow input devices leave S between 3.8 % below and 0.5 % above their nominal ring. Only the weak tri-state raises S, by 1.4 to 3.9 % over its own nominal ring. S of the nominal ring itself moves with the variant's load, by up to 1.9 % between the stack and the narrow family. The effect on the loop at Length 7 is given below, from the same command.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - stack
     - 1.827 / 1.822
     - 1.791 / 1.798
     - 1.798 / 1.782
     - 1.855 / 1.858
     - 1.826 / 1.816
   * - stack_w15
     - 1.829 / 1.801
     - 1.794 / 1.773
     - 1.798 / 1.766
     - 1.857 / 1.833
     - 1.828 / 1.798
   * - long_l020
     - 1.831 / 1.719
     - 1.793 / 1.686
     - 1.804 / 1.682
     - 1.857 / 1.736
     - 1.831 / 1.723
   * - long_l026
     - 1.821 / 1.651
     - 1.784 / 1.622
     - 1.794 / 1.610
     - 1.847 / 1.664
     - 1.822 / 1.659
   * - long_l035
     - 1.811 / 1.580
     - 1.775 / 1.555
     - 1.786 / 1.534
     - 1.837 / 1.588
     - 1.813 / 1.592
   * - narrow_w025
     - 1.859 / 1.848
     - 1.819 / 1.820
     - 1.831 / 1.807
     - 1.887 / 1.876
     - 1.858 / 1.847
   * - narrow_w022
     - 1.860 / 1.842
     - 1.820 / 1.820
     - 1.832 / 1.796
     - 1.888 / 1.869
     - 1.859 / 1.843
   * - narrow_w020
     - 1.861 / 1.835
     - 1.820 / 1.817
     - 1.833 / 1.784
     - 1.889 / 1.859
     - 1.859 / 1.838
   * - weak_w030
     - 1.840 / 1.873
     - 1.800 / 1.844
     - 1.813 / 1.831
     - 1.868 / 1.903
     - 1.838 / 1.870
   * - weak_w028
     - 1.839 / 1.875
     - 1.799 / 1.848
     - 1.812 / 1.830
     - 1.867 / 1.905
     - 1.837 / 1.873

With weak_w028, Sensitivity 7 raises S of the Length 7 loop by 0.018 to 0.049 /V. The Sensitivity code is therefore mainly a fine step of frequency, and only a small trim of supply sensitivity.

6 Area
======

The gate area (sum of W x L) of each variant is given below, from ``tclsh bench/sensitivity/study.tcl report``. A delay cell holds two nominal and two sensitive tri-states.

.. list-table::
   :header-rows: 1

   * - Variant
     - Sensitive tri-state
     - Delay cell
   * - stack
     - 0.585
     - 1.950
   * - stack_w15
     - 0.877
     - 2.535
   * - long_l020
     - 0.495
     - 1.770
   * - long_l026
     - 0.585
     - 1.950
   * - long_l035
     - 0.720
     - 2.220
   * - narrow_w025
     - 0.292
     - 1.365
   * - narrow_w022
     - 0.281
     - 1.342
   * - narrow_w020
     - 0.273
     - 1.326
   * - weak_w030
     - 0.234
     - 1.248
   * - weak_w028
     - 0.218
     - 1.217

The drawn sizes below are from the Magic command of section 3. The template height of the cell sheet (6.99 um) is fixed, so a variant that the generator draws lower is placed in that height.

.. list-table::
   :header-rows: 1

   * - Variant
     - Drawn width (um)
     - Drawn height (um)
     - Width over nominal (um)
   * - nominal
     - 1.82
     - 6.99
     - 0
   * - stack
     - 2.13
     - 6.99
     - 0.31
   * - stack_w15
     - 2.13
     - 7.74
     - 0.31
   * - long_l020
     - 1.89
     - 6.99
     - 0.07
   * - long_l026
     - 1.95
     - 6.99
     - 0.13
   * - long_l035
     - 2.04
     - 6.99
     - 0.22
   * - weak_w030
     - 1.82
     - 6.39
     - 0
   * - weak_w028
     - 1.88
     - 6.33
     - 0.06

A stack adds one gate pitch (0.31 um) per side, and a long channel adds its extra length. stack_w15 does not fit the template height. weak_w028 is 0.06 um wider than the nominal cell because a 0.28 um diffusion is narrower than a contact with its enclosure, so the generator widens it round the contacts. The narrow family has input devices narrower than their enable devices, which one stack of the generator cannot draw, so it would need a new stack shape.

7 Idle current and standby
==========================

The idle current of one delay cell is given below, from ``tclsh bench/sensitivity/study.tcl report``, with D1 at the D0 level at the five corners and at ff, 1.32 V and 27 C (ff_27c). The last two columns give D1 at the other level at ff_27c, and the 22 delay cells of the TRO at ff_27c for the two D1 levels.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
     - ff_27c
     - ff_27c, D1 other
     - 22 cells
   * - stack
     - 139
     - 602
     - 366
     - 229
     - 144
     - 960
     - 1427
     - 21.1 to 31.4
   * - stack_w15
     - 178
     - 701
     - 528
     - 278
     - 194
     - 1199
     - 1761
     - 26.4 to 38.8
   * - long_l020
     - 149
     - 755
     - 389
     - 217
     - 198
     - 1021
     - 1481
     - 22.5 to 32.6
   * - long_l026
     - 181
     - 872
     - 484
     - 232
     - 273
     - 1182
     - 1644
     - 26.0 to 36.2
   * - long_l035
     - 231
     - 1015
     - 614
     - 256
     - 371
     - 1459
     - 1922
     - 32.1 to 42.3
   * - narrow_w025
     - 95
     - 585
     - 205
     - 179
     - 91
     - 722
     - 1179
     - 15.9 to 25.9
   * - narrow_w022
     - 92
     - 578
     - 197
     - 175
     - 88
     - 705
     - 1165
     - 15.5 to 25.6
   * - narrow_w020
     - 91
     - 573
     - 193
     - 172
     - 86
     - 694
     - 1156
     - 15.3 to 25.4
   * - weak_w030
     - 98
     - 541
     - 215
     - 183
     - 94
     - 739
     - 1106
     - 16.3 to 24.3
   * - weak_w028
     - 96
     - 531
     - 210
     - 180
     - 92
     - 727
     - 1086
     - 16.0 to 23.9

The plan gives the loop 10 nA of standby at ff, 1.32 V and 27 C (finding F-1). The 22 delay cells alone draw 16.0 to 23.9 nA with weak_w028, and no variant draws less than 15.3 nA, so that share cannot be held with tri-state delay cells of these devices. The standby row (100 nA) still holds, with the NAND, the decoders and the output buffer to be added. The current at ff and -40 C (210 pA per weak_w028 cell) does not fall as channel leakage would, so gate current into the on devices is a large part of it. The narrow and weak variants draw about a quarter less than the stack, and idle states with D1 at the D0 level save about a third.

8 Choice
========

The sensitive tri-state is weak_w028. Of the four variants that hold both bounds at every corner, it has the largest S of the sensitive ring at its least corner (1.838 /V at ff, against 1.780 for narrow_w022, 1.775 for stack and 1.419 for long_l035), and it does so at the least area. It also draws a quarter less idle current than the stack and loads a loop node least.

The other variants were not chosen for the reasons below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Reason
   * - stack
     - holds the bounds with the tightest r, but S is that of the nominal cell, its gate area is 2.7 times that of weak_w028, and the stack adds 0.31 um per tri-state
   * - stack_w15
     - r near 1.15, below the bound, and taller than the template
   * - long_l020, long_l026
     - r below 1.5
   * - long_l035
     - holds the bounds, but lowers S by 0.31 to 0.37 /V
   * - narrow_w025, narrow_w022, narrow_w020
     - w025 falls below r = 1.5 at ff and w020 below a span of 2.2 at ss. w022 holds both, with a lower S than weak_w028, and cannot be drawn by one generator stack
   * - weak_w030
     - r of 1.482 at ff, below the bound

Note that weak_w028 has the widest spread of r among the four that hold (1.555 to 1.623), so its margins are 0.055 to the lower bound at ff and 0.025 in span at ss. Its 0.28 um NMOS has about 1.3 times the threshold mismatch of the 0.5 um nominal device, which the mismatch row at Length 4 and Sensitivity 4 must confirm.

The cells were first drawn with the stack, so the choice was a change. ``tristate_sensitive`` was drawn again at NMOS 0.28 um and PMOS 0.56 um, on the template of the nominal widths inside the delay cell so that its rails stay in line. On the extracted layout r rises by about 0.09, to 1.643 (ff) to 1.716 (ss) in the delay-cell ring of ``signoff run`` (Nonaring cell sheet, section 4.2), which leaves a span of 2.2015 at ss. The nominal cell became faster, because the sensitive inputs load each node less, and the path depth was chosen again from the extracted ring (Nonaring critical-path replica, section 3). The span and mismatch rows will be run on these cells once the TRO exists.

9 Frequency plan
================

The expected TRO frequencies below replace the plan's estimates (design review DR-5). They are from ``tclsh bench/sensitivity/study.tcl report``, computed from the weak_w028 ring delays at each corner's own supply, with the NAND as 1.5 nominal cell delays.

.. list-table::
   :header-rows: 1

   * - Corner
     - L0 S0 MHz
     - L7 S0 MHz
     - L0 S7 MHz
     - L7 S7 MHz
     - L0 S0 uA
   * - tt
     - 376
     - 152
     - 252
     - 113
     - 61.0
   * - ss
     - 232
     - 94
     - 152
     - 69
     - 33.3
   * - ff
     - 576
     - 233
     - 393
     - 175
     - 106.3
   * - sf
     - 380
     - 154
     - 254
     - 114
     - 62.0
   * - fs
     - 372
     - 150
     - 249
     - 112
     - 60.0

The same figures for the stack, as drawn, follow from the same command.

.. list-table::
   :header-rows: 1

   * - Corner
     - L0 S0 MHz
     - L7 S0 MHz
     - L0 S7 MHz
     - L7 S7 MHz
     - L0 S0 uA
   * - tt
     - 255
     - 103
     - 163
     - 74
     - 61.4
   * - ss
     - 158
     - 64
     - 102
     - 46
     - 33.5
   * - ff
     - 388
     - 157
     - 246
     - 112
     - 107.5
   * - sf
     - 258
     - 104
     - 166
     - 75
     - 62.6
   * - fs
     - 252
     - 102
     - 161
     - 73
     - 60.2

Note that a return cell drives the D0 inputs of one return cell only, half the fanout of the ring node, so the loop runs faster than these figures. The schematic loop of case C-1 (design review table), built with the stack, ran at 123.6 MHz at Length 7 and tt, where the stack figures above give 103 MHz.

The loop current at Length 0 is an estimate. A ring cell draws a charge q = I / (9 f) per period, and the loop of 8 cells and the NAND (as 1.5 cells) at f(Length 0) draws 9.5 q f(Length 0), which equals the ring current because f(Length 0) is 9 / 9.5 of the ring frequency. The output buffer and its 30 fF load are not included. The current row (250 uA at 1.2 V) leaves room at every corner. The rings behind these figures are given below, from the same command.

.. list-table::
   :header-rows: 1

   * - Condition
     - Nominal MHz
     - Nominal delay ps
     - Nominal uA
     - Sensitive MHz
     - Sensitive delay ps
     - Sensitive uA
   * - tt, 1.08 V
     - 310.95
     - 178.7 (174/184)
     - 42.4
     - 194.57
     - 285.5 (280/291)
     - 23.7
   * - tt, 1.20 V
     - 397.30
     - 139.8 (137/143)
     - 61.0
     - 250.31
     - 222.0 (218/225)
     - 34.3
   * - tt, 1.32 V
     - 483.49
     - 114.9 (113/117)
     - 82.6
     - 306.25
     - 181.4 (179/184)
     - 46.6
   * - ss, 1.08 V
     - 245.34
     - 226.4 (219/234)
     - 33.3
     - 151.20
     - 367.4 (356/379)
     - 18.3
   * - ss, 1.32 V
     - 377.80
     - 147.1 (142/152)
     - 64.0
     - 236.81
     - 234.6 (227/242)
     - 35.8
   * - ff, 1.08 V
     - 393.64
     - 141.1 (135/147)
     - 54.9
     - 251.55
     - 220.9 (216/226)
     - 31.3
   * - ff, 1.32 V
     - 608.07
     - 91.4 (88/95)
     - 106.3
     - 391.00
     - 142.1 (139/146)
     - 60.9
   * - sf, 1.08 V
     - 312.88
     - 177.6 (159/196)
     - 42.9
     - 194.92
     - 285.0 (257/313)
     - 23.9
   * - sf, 1.20 V
     - 401.61
     - 138.3 (125/152)
     - 62.0
     - 252.01
     - 220.4 (199/242)
     - 34.7
   * - sf, 1.32 V
     - 489.78
     - 113.4 (103/124)
     - 84.1
     - 309.06
     - 179.8 (163/197)
     - 47.3
   * - fs, 1.08 V
     - 307.54
     - 180.6 (189/172)
     - 41.7
     - 192.89
     - 288.0 (306/270)
     - 23.4
   * - fs, 1.20 V
     - 392.72
     - 141.5 (149/134)
     - 60.0
     - 248.03
     - 224.0 (238/210)
     - 33.8
   * - fs, 1.32 V
     - 477.92
     - 116.2 (122/110)
     - 81.3
     - 303.47
     - 183.1 (195/171)
     - 46.0

10 Checks
=========

One r and one S are recomputed, as a hand calculation, from the printed frequencies of the tt logs. The nominal ring prints 397.2956 MHz and the sensitive ring 250.3052 MHz, so t_nominal = 1 / (2 x 9 x 397.2956 MHz) = 139.83 ps, t_sensitive = 221.95 ps and r = 221.95 / 139.83 = 1.5872, against 1.587 in section 4. The sensitive ring prints 194.5708 MHz at 1.08 V and 306.2483 MHz at 1.32 V, so S = ln(1.57397) / 0.24 = 0.45360 / 0.24 = 1.890 /V, against 1.890 in section 5.

The span is computed from uniform rings, which assumes that a cell's delay does not depend on whether its neighbours are nominal or sensitive. A ring of 14 sensitive and 9 nominal weak_w028 cells, made by ``tclsh bench/sensitivity/study.tcl mixed weak_w028``, checks that assumption. Its frequency is compared below with 1 / (2 x (14 t_sensitive + 9 t_nominal)) from the uniform rings, from ``tclsh bench/sensitivity/study.tcl report``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Measured MHz
     - From the uniform rings MHz
     - Difference %
   * - tt
     - 114.24
     - 114.53
     - -0.25
   * - ss
     - 69.36
     - 69.62
     - -0.37
   * - ff
     - 177.50
     - 177.84
     - -0.19
   * - sf
     - 115.13
     - 115.44
     - -0.27
   * - fs
     - 113.12
     - 113.40
     - -0.25

The mixed ring is 0.19 to 0.37 % slower than the uniform rings predict. That error is small against the span margin of weak_w028 at ss (0.025, or 1.1 % of 2.2), and the Length 0 loop meets the same kind of boundary at its NAND, so the span moves by less.

11 Simulation cost
==================

The cost of the weak_w028 rings at ss, 1.08 V is given below, from ``tclsh bench/sensitivity/study.tcl report``. The analysis time is ngspice's own, on one thread.

.. list-table::
   :header-rows: 1

   * - Ring
     - Analysis (s)
     - Simulated (ns)
     - s per ns
   * - nominal, 9 cells
     - 30.8
     - 48
     - 0.64
   * - sensitive, 9 cells
     - 79.0
     - 143
     - 0.55
   * - mixed, 23 cells
     - 547.3
     - 270
     - 2.03

The nine-cell rings of every variant cost 0.54 to 0.72 s per simulated ns at ss, and the 23-cell ring 2.03 s per ns. The full study (260 nine-cell rings, 5 mixed rings and 6 operating points) took 15,000 core-seconds, about 83 minutes on three cores.

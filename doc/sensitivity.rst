===================================
Nonaring sensitive delay cell study
===================================

1 Delay cell
============

The delay cell of the TRO is a 2:1 inverting multiplexer of four tri-state inverters that share the output Y: a nominal and a sensitive tri-state on D0, and the same pair on D1. Exactly one of the four is enabled. The nominal tri-state is ``tristate_inverter`` (Nonaring cell sheet). The sensitive tri-state is the same circuit at the same widths with its two input devices lengthened to 0.41 um; the enable devices stay at 0.13 um. It is named ``long_l041`` in the study and is drawn as ``tristate_sensitive`` (Nonaring cell sheet). Section 8 gives the reasons for the choice.

The cells were first drawn with a stack and then with ``weak_w028``, a copy of the nominal tri-state at 56 % width. That choice was made on the larger S of the sensitive ring, which was the wrong criterion: the critical path is flatter than the nominal ring at every corner, so a variant that raises S moves the TRO away from its path (Nonaring design review, release 1 plan, finding DR-8). A tri-state narrowed at minimum length is also neither of the specification's two methods (stacking or channel length), so the width and weak families stay in this study as a measured comparison only and are not allowed.

The devices of the sensitive tri-state are listed below, in the order of ``netlist/tristate_sensitive.spice``.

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
     - 0.5/0.41
   * - xmn2
     - Y
     - EN
     - nmid
     - 0.5/0.13
   * - xmp1
     - pmid
     - A
     - VDD
     - 1.0/0.41
   * - xmp2
     - Y
     - ENB
     - pmid
     - 1.0/0.13

The figures of the delay cell with this tri-state are summarized below. Schematic figures come from ``tclsh bench/sensitivity/study.tcl report`` after ``tclsh bench/sensitivity/study.tcl run long_l041``; extracted figures come from ``signoff run signoff/tro.toml`` on the drawn cells (``build/signoff/tro/spec/values.csv``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - Delay ratio r, extracted delay-cell ring of ``signoff run``, five corners
     - 1.642 (fs) to 1.699 (sf)
     - 1.5 to 2.5, and 1.722 or less for a span of 2.2 (DR-4)
   * - Span at Sensitivity 7 from the extracted r, base of 4 pairs
     - 2.206 or more (least at sf)
     - 2.2 or more (DR-4)
   * - ``pair_select`` on the extracted delay pair
     - 1.314 (ff) to 1.478 (ss)
     - 1.3 or more
   * - Idle current of the 22 delay cells at ff, 1.32 V, 27 C
     - 35.9 nA (D1 at the D0 level) to 46.1 nA (D1 at the other level)
     - loop share 45 nA (plan section 4.6)
   * - Distance from the path's S to the loop S of the nearest Sensitivity code, schematic loop, Length 4 and 7, five corners (section 12.2)
     - 0.000 (ff, Length 7) to 0.029 /V (ss, Length 4); residual at most 0.70 % of frequency
     - 0.03 /V or less (DR-10)

The loop keeps its base of four pairs (k = 4 + L). The margins are small: r at sf is 0.023 below 1.722, ``pair_select`` at ff is 0.014 above 1.3, and the loop S at ss, Length 4 is 0.029 /V from the path's. Section 8 explains why no length gives more.

2 Variants
==========

Sixteen sensitive tri-states are in the study, in four families; the runs behind each table are named with it. Each is a single-threshold circuit of sg13_lv_nmos and sg13_lv_pmos, with the input devices next to the rail and the enable device next to Y on each side.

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
   * - long_l020 to long_l050
     - input and enable device
     - 0.50
     - 1.00
     - input 0.20, 0.25, 0.26, 0.30, 0.35, 0.40, 0.41, 0.45 or 0.50, enable 0.13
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

The specification allows the sensitive variant to come from stacking or from channel length only, and the Sensitivity bus exists to make the TRO follow its critical path over the supply range. The path of the Nonaring critical-path replica (section 4) has S of 1.722 (ss) to 1.793 /V (fs), flatter than the nominal ring at every corner, so the sensitive cell must lower S. A stack leaves S near the nominal ring's and does not help. A longer input device lowers S, because the kit's LV devices have their highest threshold at minimum length.

The choice was made on three figures, in this order.

1. r on the extracted delay-cell ring of ``signoff run`` between 1.5 and 1.722 at every corner, so that the span at Sensitivity 7 stays at 2.2 or more (DR-4).
2. The project's ``pair_select`` row (1.3 or more), which holds the single-edge delay of a delay pair with SENS high over SENS low.
3. A Sensitivity code whose loop S lies within 0.03 /V of the path's S at every corner at Length 4 and 7 (section 12).

The schematic r of the length family rises by about 0.027 for each 0.01 um (section 4, after ``tclsh bench/sensitivity/study.tcl run long_l025 long_l030 long_l035 long_l040 long_l045 long_l050``). On the extracted layout r came out about 0.02 below the schematic ring of nine, unlike the narrow cells, for which it rose by about 0.09. The drawn cell was built and run through ``signoff run signoff/tro.toml`` at four lengths, with these results:

.. list-table::
   :header-rows: 1

   * - Input length
     - Extracted r, least to largest
     - ``pair_select``, least
     - Result
   * - 0.35 um
     - 1.492 (fs) to 1.542 (sf)
     - 1.228 (ff)
     - r below 1.5 at fs, ``pair_select`` below 1.3 at four corners
   * - 0.40 um
     - 1.617 (fs) to 1.672 (sf)
     - 1.2997 (ff)
     - ``pair_select`` below 1.3 at ff
   * - 0.41 um
     - 1.642 (fs) to 1.699 (sf)
     - 1.314 (ff)
     - holds every bound
   * - 0.42 um
     - 1.668 (fs) to 1.725 (sf)
     - 1.329 (ff)
     - r above 1.722 at sf

0.41 um is the only length of these that holds both bounds, so it is chosen. The window is narrow because the cell's two edges are unequal: ``pair_select`` measures the falling output, for which the long NMOS input raises the delay by only 1.31 times at ff, while the rising output (turn delay) rises by 2.05 times. A longer NMOS input than PMOS input would even the two edges and widen the window; the generator draws the two stacks on separate poly, so that is possible, but it was not studied here and is listed as an open improvement in the closing note of issue 8.

The loop S per code (section 12.2) was simulated for 0.35 um and for the chosen 0.41 um. At 0.41 um a code lies within 0.03 /V of the path's S at every corner at Length 4 and 7, and the codes bracket the path everywhere. The worst point is ss at Length 4, where the path lies halfway between codes 1 and 2 (0.029 /V from either) and leaves a residual of 0.70 % of frequency; elsewhere the nearest code is within 0.021 /V. So the third figure holds for 0.41 um, with almost no margin at ss, Length 4.

The other variants were not chosen for the reasons below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Reason
   * - stack, stack_w15
     - S of the nominal cell, so the codes cannot reach the path's S; stack_w15 also has r near 1.15
   * - long_l020 to long_l035
     - schematic r below 1.6, and extracted r below 1.5 at fs at 0.35 um
   * - long_l040
     - ``pair_select`` 1.2997 at ff on the extracted pair
   * - long_l045, long_l050
     - schematic r above 1.722 at every corner
   * - narrow and weak families
     - narrowing alone is neither of the specification's methods, so they are not allowed; they raise S, away from the path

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

12 Length family and loop S per code
====================================

12.1 Rings
----------

The length family was added for design review finding DR-8 and run with ``tclsh bench/sensitivity/study.tcl run -jobs 7 long_l025 long_l030 long_l035 long_l040 long_l045 long_l050``, then ``tclsh bench/sensitivity/study.tcl run -jobs 2 -corners ff`` for the same variants after the ff delay ceiling was raised from 0.20 to 0.24 ns (the nominal ring of long_l050 at ff, 1.08 V had not completed its measured periods), and ``tclsh bench/sensitivity/study.tcl run -jobs 3 long_l041``. The tables below are the length rows of ``tclsh bench/sensitivity/study.tcl report`` after those runs; ``report long_l041`` adds the ring and cost tables of the drawn variant, which the report had taken from the superseded criterion before. The tables of sections 4 to 7 and 9 to 11 come from the first run of the study, before this family, whose logs were not kept; they were not run again here.

Bounds.

.. list-table::
   :header-rows: 1

   * - Variant
     - Least r
     - Largest r
     - Least span at Sensitivity 7
     - Base of 4 pairs
     - Base of 3 pairs
   * - long_l025
     - 1.272 (fs)
     - 1.309 (sf)
     - 2.324 (sf)
     - fails
     - fails
   * - long_l030
     - 1.388 (fs)
     - 1.432 (sf)
     - 2.281 (sf)
     - fails
     - fails
   * - long_l035
     - 1.512 (fs)
     - 1.561 (sf)
     - 2.241 (sf)
     - holds
     - holds
   * - long_l040
     - 1.639 (fs)
     - 1.695 (sf)
     - 2.207 (sf)
     - holds
     - holds
   * - long_l041
     - 1.665 (fs)
     - 1.722 (sf)
     - 2.200 (sf)
     - holds
     - holds
   * - long_l045
     - 1.770 (fs)
     - 1.831 (sf)
     - 2.176 (sf)
     - fails
     - holds
   * - long_l050
     - 1.903 (fs)
     - 1.970 (sf)
     - 2.148 (sf)
     - fails
     - holds

Delay ratio r.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - long_l025
     - 1.290
     - 1.288
     - 1.305
     - 1.309
     - 1.272
   * - long_l030
     - 1.410
     - 1.413
     - 1.425
     - 1.432
     - 1.388
   * - long_l035
     - 1.536
     - 1.546
     - 1.552
     - 1.561
     - 1.512
   * - long_l040
     - 1.666
     - 1.682
     - 1.682
     - 1.695
     - 1.639
   * - long_l041
     - 1.693
     - 1.710
     - 1.709
     - 1.722
     - 1.665
   * - long_l045
     - 1.800
     - 1.821
     - 1.816
     - 1.831
     - 1.770
   * - long_l050
     - 1.936
     - 1.963
     - 1.953
     - 1.970
     - 1.903

Span at Sensitivity 7, base of 4 pairs.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - long_l025
     - 2.332
     - 2.333
     - 2.326
     - 2.324
     - 2.339
   * - long_l030
     - 2.288
     - 2.287
     - 2.283
     - 2.281
     - 2.295
   * - long_l035
     - 2.249
     - 2.246
     - 2.244
     - 2.241
     - 2.256
   * - long_l040
     - 2.214
     - 2.210
     - 2.210
     - 2.207
     - 2.220
   * - long_l041
     - 2.207
     - 2.203
     - 2.203
     - 2.200
     - 2.214
   * - long_l045
     - 2.182
     - 2.178
     - 2.179
     - 2.176
     - 2.189
   * - long_l050
     - 2.155
     - 2.150
     - 2.152
     - 2.148
     - 2.161

S of the nominal and the sensitive ring, 1/V.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - long_l025
     - 1.822 / 1.575
     - 1.785 / 1.552
     - 1.796 / 1.525
     - 1.848 / 1.583
     - 1.823 / 1.585
   * - long_l030
     - 1.816 / 1.521
     - 1.780 / 1.502
     - 1.790 / 1.466
     - 1.842 / 1.525
     - 1.817 / 1.533
   * - long_l035
     - 1.811 / 1.478
     - 1.775 / 1.462
     - 1.786 / 1.419
     - 1.837 / 1.479
     - 1.813 / 1.493
   * - long_l040
     - 1.808 / 1.443
     - 1.773 / 1.430
     - 1.784 / 1.381
     - 1.835 / 1.442
     - 1.810 / 1.460
   * - long_l041
     - 1.807 / 1.436
     - 1.772 / 1.424
     - 1.784 / 1.374
     - 1.834 / 1.435
     - 1.809 / 1.454
   * - long_l045
     - 1.806 / 1.413
     - 1.771 / 1.403
     - 1.783 / 1.349
     - 1.833 / 1.411
     - 1.808 / 1.432
   * - long_l050
     - 1.805 / 1.388
     - 1.770 / 1.380
     - 1.782 / 1.322
     - 1.832 / 1.384
     - 1.807 / 1.408

S of the Length 7 loop at Sensitivity 0 and 7, 1/V.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss
     - ff
     - sf
     - fs
   * - long_l025
     - 1.822 / 1.661
     - 1.785 / 1.631
     - 1.796 / 1.620
     - 1.848 / 1.674
     - 1.823 / 1.668
   * - long_l030
     - 1.816 / 1.617
     - 1.780 / 1.590
     - 1.790 / 1.573
     - 1.842 / 1.627
     - 1.817 / 1.627
   * - long_l035
     - 1.811 / 1.580
     - 1.775 / 1.555
     - 1.786 / 1.534
     - 1.837 / 1.588
     - 1.813 / 1.592
   * - long_l040
     - 1.808 / 1.549
     - 1.773 / 1.526
     - 1.784 / 1.501
     - 1.835 / 1.555
     - 1.810 / 1.562
   * - long_l041
     - 1.807 / 1.543
     - 1.772 / 1.520
     - 1.784 / 1.495
     - 1.834 / 1.549
     - 1.809 / 1.557
   * - long_l045
     - 1.806 / 1.521
     - 1.771 / 1.500
     - 1.783 / 1.471
     - 1.833 / 1.525
     - 1.808 / 1.536
   * - long_l050
     - 1.805 / 1.497
     - 1.770 / 1.476
     - 1.782 / 1.445
     - 1.832 / 1.499
     - 1.807 / 1.513

Idle cell current in pA, and 22 cells at ff_27c in nA.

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
   * - long_l025
     - 175
     - 854
     - 469
     - 229
     - 261
     - 1156
     - 1617
     - 25.4 to 35.6
   * - long_l030
     - 204
     - 942
     - 544
     - 242
     - 319
     - 1300
     - 1762
     - 28.6 to 38.8
   * - long_l035
     - 231
     - 1015
     - 614
     - 256
     - 371
     - 1459
     - 1922
     - 32.1 to 42.3
   * - long_l040
     - 256
     - 1074
     - 682
     - 269
     - 418
     - 1606
     - 2069
     - 35.3 to 45.5
   * - long_l041
     - 261
     - 1084
     - 696
     - 272
     - 427
     - 1633
     - 2097
     - 35.9 to 46.1
   * - long_l045
     - 280
     - 1120
     - 748
     - 282
     - 461
     - 1741
     - 2204
     - 38.3 to 48.5
   * - long_l050
     - 303
     - 1157
     - 812
     - 296
     - 501
     - 1868
     - 2331
     - 41.1 to 51.3

Gate area, um2.

.. list-table::
   :header-rows: 1

   * - Variant
     - Sensitive tri-state
     - Delay cell
   * - long_l025
     - 0.570
     - 1.920
   * - long_l030
     - 0.645
     - 2.070
   * - long_l035
     - 0.720
     - 2.220
   * - long_l040
     - 0.795
     - 2.370
   * - long_l041
     - 0.810
     - 2.400
   * - long_l045
     - 0.870
     - 2.520
   * - long_l050
     - 0.945
     - 2.670

12.2 Loop S per Sensitivity code
--------------------------------

The loop S is measured on the schematic loop (start-up NAND and eleven delay pairs, ideal sources for ACT, TURN and SENS of each pair), not on a ring, because the load alone moves a ring's S by up to 0.035 /V (design review DR-10). ``tclsh bench/loop/loop_sensitivity.tcl run -jobs 5 long_l035`` runs it at Length 4 and 7, Sensitivity 0 to 7, 1.08 V and 1.32 V, at the five corners (160 runs, one folder each under ``build/loop_sensitivity/``). Codes are held for the whole run and EN rises at 1 ns from the loop at rest, so no code changes while EN is high (case C-1). The time step is capped at 20 ps, because the simulator's own step control reports the loop frequency about 15 % low (plan section 9.5); on the tt, 1.32 V, Length 4, Sensitivity 0 deck a 10 ps cap moved the frequency by 0.11 % and a 50 ps cap by 0.85 %. One period is left to settle and two are measured at F0; on that deck the first five periods after EN were equal within 0.01 %. The runs took 56 to 130 s each with five at once on eight cores.

Sensitivity code s makes pairs 1 to s sensitive. The path's S comes from the f_path pairs of the Nonaring critical-path replica (section 4). The residual is the S difference times 0.24 V, in per cent of frequency. The tables are the output of ``tclsh bench/loop/loop_sensitivity.tcl report long_l035``.

S of the loop in 1/V at Length 4, long_l035, per Sensitivity code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - S0
     - S1
     - S2
     - S3
     - S4
     - S5
     - S6
     - S7
   * - tt
     - 1.772
     - 1.828
     - 1.787
     - 1.737
     - 1.690
     - 1.648
     - 1.610
     - 1.576
     - 1.545
   * - ss
     - 1.722
     - 1.798
     - 1.762
     - 1.712
     - 1.667
     - 1.627
     - 1.591
     - 1.559
     - 1.530
   * - ff
     - 1.751
     - 1.793
     - 1.747
     - 1.693
     - 1.643
     - 1.598
     - 1.557
     - 1.519
     - 1.485
   * - sf
     - 1.777
     - 1.855
     - 1.810
     - 1.755
     - 1.705
     - 1.660
     - 1.619
     - 1.583
     - 1.549
   * - fs
     - 1.793
     - 1.826
     - 1.789
     - 1.741
     - 1.696
     - 1.657
     - 1.620
     - 1.587
     - 1.557

S of the loop in 1/V at Length 7, long_l035, per Sensitivity code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - S0
     - S1
     - S2
     - S3
     - S4
     - S5
     - S6
     - S7
   * - tt
     - 1.772
     - 1.829
     - 1.799
     - 1.760
     - 1.723
     - 1.689
     - 1.658
     - 1.628
     - 1.601
   * - ss
     - 1.722
     - 1.800
     - 1.773
     - 1.734
     - 1.698
     - 1.666
     - 1.636
     - 1.608
     - 1.583
   * - ff
     - 1.751
     - 1.794
     - 1.760
     - 1.718
     - 1.679
     - 1.642
     - 1.608
     - 1.577
     - 1.547
   * - sf
     - 1.777
     - 1.856
     - 1.822
     - 1.780
     - 1.740
     - 1.703
     - 1.670
     - 1.639
     - 1.610
   * - fs
     - 1.793
     - 1.828
     - 1.800
     - 1.763
     - 1.728
     - 1.695
     - 1.665
     - 1.637
     - 1.611

Nearest code, long_l035.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length
     - Path S
     - Nearest code
     - Loop S
     - Difference
     - Residual %
     - Bracketed
   * - tt
     - 4
     - 1.772
     - 1
     - 1.787
     - +0.015
     - 0.37
     - yes
   * - ss
     - 4
     - 1.722
     - 2
     - 1.712
     - -0.010
     - 0.24
     - yes
   * - ff
     - 4
     - 1.751
     - 1
     - 1.747
     - -0.004
     - 0.09
     - yes
   * - sf
     - 4
     - 1.777
     - 2
     - 1.755
     - -0.022
     - 0.53
     - yes
   * - fs
     - 4
     - 1.793
     - 1
     - 1.789
     - -0.004
     - 0.10
     - yes
   * - tt
     - 7
     - 1.772
     - 2
     - 1.760
     - -0.012
     - 0.30
     - yes
   * - ss
     - 7
     - 1.722
     - 2
     - 1.734
     - +0.012
     - 0.29
     - yes
   * - ff
     - 7
     - 1.751
     - 1
     - 1.760
     - +0.009
     - 0.22
     - yes
   * - sf
     - 7
     - 1.777
     - 2
     - 1.780
     - +0.003
     - 0.07
     - yes
   * - fs
     - 7
     - 1.793
     - 1
     - 1.800
     - +0.007
     - 0.16
     - yes

Loop frequency in MHz, long_l035.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length
     - 1.08 V S0
     - 1.08 V S7
     - 1.32 V S0
     - 1.32 V S7
   * - tt
     - 4
     - 119.93
     - 86.42
     - 185.97
     - 125.21
   * - tt
     - 7
     - 88.83
     - 68.99
     - 137.79
     - 101.32
   * - ss
     - 4
     - 94.32
     - 65.23
     - 145.21
     - 94.17
   * - ss
     - 7
     - 69.81
     - 52.46
     - 107.53
     - 76.71
   * - ff
     - 4
     - 151.41
     - 112.05
     - 232.82
     - 160.02
   * - ff
     - 7
     - 112.21
     - 89.01
     - 172.61
     - 129.03
   * - sf
     - 4
     - 120.78
     - 86.15
     - 188.49
     - 124.95
   * - sf
     - 7
     - 89.47
     - 68.92
     - 139.68
     - 101.42
   * - fs
     - 4
     - 118.42
     - 86.31
     - 183.56
     - 125.41
   * - fs
     - 7
     - 87.69
     - 68.73
     - 135.99
     - 101.19

At every corner and at both Lengths the codes bracket the path's S, and the nearest code lies within 0.022 /V of it, so the 0.03 /V criterion holds for 0.35 um input devices. The nearest code is 1 or 2 everywhere: the path is only a little flatter than the nominal loop, so a few sensitive pairs suffice, and codes 3 to 7 move the loop below the path's S. The ring estimate of section 12.1 gives the Length 7 loop S at Sensitivity 0 and 7 within 0.02 /V of the loop runs (for example 1.811 and 1.580 against 1.829 and 1.601 at tt), which checks the loop runs against a second simulation.

The chosen 0.41 um cell was run in the same bench. Its tt decks come from a run of ``tclsh bench/loop/loop_sensitivity.tcl run -jobs 6 long_l041`` that was stopped after 29 of the 32 tt decks; the three unfinished tt decks (1.08 V, Length 7, Sensitivity 0 and 1; 1.32 V, Length 7, Sensitivity 0) were then run in their own folders with ``ngspice -b deck.spice`` as the bench does, and the other corners with ``tclsh bench/loop/loop_sensitivity.tcl run -jobs 7 long_l041 ss ff sf fs`` (128 runs, 60 to 172 s each with seven at once on eight cores). The tables are the output of ``tclsh bench/loop/loop_sensitivity.tcl report long_l041``.

S of the loop in 1/V at Length 4, long_l041, per Sensitivity code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - S0
     - S1
     - S2
     - S3
     - S4
     - S5
     - S6
     - S7
   * - tt
     - 1.772
     - 1.825
     - 1.777
     - 1.716
     - 1.663
     - 1.616
     - 1.574
     - 1.538
     - 1.505
   * - ss
     - 1.722
     - 1.795
     - 1.751
     - 1.693
     - 1.641
     - 1.596
     - 1.557
     - 1.523
     - 1.493
   * - ff
     - 1.751
     - 1.792
     - 1.737
     - 1.672
     - 1.615
     - 1.564
     - 1.519
     - 1.478
     - 1.442
   * - sf
     - 1.777
     - 1.852
     - 1.798
     - 1.733
     - 1.675
     - 1.625
     - 1.581
     - 1.542
     - 1.507
   * - fs
     - 1.793
     - 1.824
     - 1.780
     - 1.722
     - 1.671
     - 1.626
     - 1.586
     - 1.551
     - 1.519

S of the loop in 1/V at Length 7, long_l041, per Sensitivity code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - S0
     - S1
     - S2
     - S3
     - S4
     - S5
     - S6
     - S7
   * - tt
     - 1.772
     - 1.826
     - 1.790
     - 1.743
     - 1.700
     - 1.661
     - 1.626
     - 1.593
     - 1.564
   * - ss
     - 1.722
     - 1.797
     - 1.764
     - 1.718
     - 1.676
     - 1.638
     - 1.605
     - 1.575
     - 1.547
   * - ff
     - 1.751
     - 1.793
     - 1.751
     - 1.701
     - 1.655
     - 1.613
     - 1.575
     - 1.540
     - 1.508
   * - sf
     - 1.777
     - 1.853
     - 1.813
     - 1.762
     - 1.715
     - 1.673
     - 1.636
     - 1.601
     - 1.570
   * - fs
     - 1.793
     - 1.825
     - 1.792
     - 1.747
     - 1.706
     - 1.669
     - 1.635
     - 1.605
     - 1.576

Nearest code, long_l041.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length
     - Path S
     - Nearest code
     - Loop S
     - Difference
     - Residual %
     - Bracketed
   * - tt
     - 4
     - 1.772
     - 1
     - 1.777
     - +0.005
     - 0.11
     - yes
   * - ss
     - 4
     - 1.722
     - 2
     - 1.693
     - -0.029
     - 0.70
     - yes
   * - ff
     - 4
     - 1.751
     - 1
     - 1.737
     - -0.014
     - 0.34
     - yes
   * - sf
     - 4
     - 1.777
     - 1
     - 1.798
     - +0.021
     - 0.51
     - yes
   * - fs
     - 4
     - 1.793
     - 1
     - 1.780
     - -0.014
     - 0.33
     - yes
   * - tt
     - 7
     - 1.772
     - 1
     - 1.790
     - +0.018
     - 0.43
     - yes
   * - ss
     - 7
     - 1.722
     - 2
     - 1.718
     - -0.004
     - 0.10
     - yes
   * - ff
     - 7
     - 1.751
     - 1
     - 1.751
     - +0.000
     - 0.01
     - yes
   * - sf
     - 7
     - 1.777
     - 2
     - 1.762
     - -0.015
     - 0.36
     - yes
   * - fs
     - 7
     - 1.793
     - 1
     - 1.792
     - -0.001
     - 0.03
     - yes

Loop frequency in MHz, long_l041.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length
     - 1.08 V S0
     - 1.08 V S7
     - 1.32 V S0
     - 1.32 V S7
   * - tt
     - 4
     - 113.59
     - 75.30
     - 176.02
     - 108.05
   * - tt
     - 7
     - 84.18
     - 61.11
     - 130.48
     - 88.95
   * - ss
     - 4
     - 89.48
     - 56.48
     - 137.66
     - 80.81
   * - ss
     - 7
     - 66.26
     - 46.23
     - 101.99
     - 67.02
   * - ff
     - 4
     - 143.12
     - 97.94
     - 220.01
     - 138.43
   * - ff
     - 7
     - 106.12
     - 79.05
     - 163.19
     - 113.51
   * - sf
     - 4
     - 114.40
     - 75.05
     - 178.40
     - 107.74
   * - sf
     - 7
     - 84.79
     - 61.04
     - 132.28
     - 88.97
   * - fs
     - 4
     - 112.13
     - 75.21
     - 173.71
     - 108.29
   * - fs
     - 7
     - 83.08
     - 60.90
     - 128.75
     - 88.90

At every corner and at both Lengths the codes bracket the path's S, and the nearest code lies within 0.03 /V of it, so the criterion holds for the chosen 0.41 um cell. The margin is thin at one point: at ss, Length 4 the nearest code (2) lies 0.029 /V below the path, and code 1 lies 0.029 /V above it (1.751 against 1.722), so the path sits halfway between two codes there and the residual is 0.70 % of frequency. Everywhere else the nearest code is within 0.021 /V and the residual at most 0.51 %. Near the path (codes 0 to 2) one code step moves S by 0.044 to 0.065 /V at Length 4 and by 0.033 to 0.051 /V at Length 7, so the worst residual that a code can leave is about half a step. The 0.35 um cell moves S by 0.036 to 0.055 /V per step at Length 4 over the same codes (its tables above), so the longer device makes the steps coarser, which is why the worst residual grew from 0.53 to 0.70 %. The nearest code is 1 or 2 at every corner and Length, as for 0.35 um.

The ring estimate of section 12.1 gives the Length 7 loop S at Sensitivity 0 and 7 within 0.027 /V of these loop runs, the estimate being lower at every corner (for example 1.807 and 1.543 against 1.826 and 1.564 at tt, 1.772 and 1.520 against 1.797 and 1.547 at ss), which checks the loop runs against a second simulation.

The path's S hardly depends on the path's depth: at tt, 27 C, a path of 100 gates (``tclsh bench/path/fpath.tcl -process tt -vdd 1.08 -temp 27 -depth 100``, and the same at 1.32 V) gave 77.24 and 118.07 MHz, S = 1.768 /V, against 1.772 /V at 50 gates. At the 112 gates of the depth estimate (Nonaring critical-path replica, section 3) S is 0.003 to 0.006 /V below the 50-gate figures at the five corners, and the nearest code stays within 0.027 /V of it at Length 4 and 7, so the criterion does not hang on the present depth.

``tests/loop_sensitivity.test`` covers the code levels, the path S and the code S against hand figures, the nearest code and the bracket in both orders and at a tie, a target just past either end, the residual, the deck's step cap, stop time and renamed variant, a missing ring log, a missing corner, a length outside the models' range of 0.13 to 10 um (the kit's KLayout device parameters), a width below 0.15 um, a garbled size, and run logs with a failed measure, a garbled, missing or negative frequency and a simulator error.

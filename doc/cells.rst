====================
Nonaring cell sheet
====================

1 Cell template
===============

Every cell is drawn on one template, from the bottom up: the VSS rail on Metal1 over a p+ substrate tap strip, the NMOS stack, a channel, the PMOS stack in NWell, and the VDD rail over an n+ well tap strip. Gate poly is never shared between NMOS and PMOS. Each gate of a stack joins a poly bar on one side of its diffusion, and every net that joins the two halves (the input, and the output of the tri-state inverter and NAND) crosses the channel on Metal2. The channel is sized for the inner sides of a p+ and an n+ guard ring, each a contacted 0.30 um tap strip under Metal1, so that a block can close rings round the NMOS and PMOS groups without cutting a gate or an output.

The template heights for the nominal sizes (Wn 0.5 um, Wp 1.0 um) are listed below, from the cell's lower edge. They follow from the rule values in ``lib/nonaring/rules.tcl``.

.. list-table::
   :header-rows: 1

   * - Feature
     - From (um)
     - To (um)
   * - VSS rail and substrate tap
     - 0.00
     - 0.44
   * - NMOS diffusion
     - 1.28
     - 1.78
   * - Channel
     - 2.44
     - 3.88
   * - p+ ring side in the channel
     - 2.62
     - 2.92
   * - NWell lower edge
     - 3.16
     -
   * - n+ ring side in the channel
     - 3.40
     - 3.70
   * - PMOS diffusion
     - 4.54
     - 5.54
   * - VDD rail and well tap
     - 6.38
     - 6.82
   * - NWell upper edge, cell top
     - 6.99
     -

2 Cells
=======

The cells signed off so far are listed below. Each is drawn by a script in ``layout/`` and described by ``netlist/CELL.spice``. The areas are those that ``signoff run signoff/tro.toml`` reported in the last CI run listed in section 4 of the design review table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (W/L in um)
     - Ports
     - Area (um2)
   * - tristate_inverter
     - NMOS 0.5/0.13 and PMOS 1.0/0.13, input device next to the rail and enable device next to Y on each side
     - A, EN, ENB, Y, VDD, VSS
     - 12.72
   * - tristate_inverter_x2
     - the same, two mirrored fingers sharing the rail contacts
     - A, EN, ENB, Y, VDD, VSS
     - 21.95
   * - tristate_sensitive
     - the supply-sensitive variant chosen by the sensitivity study: the tri-state inverter with 0.41 um input devices, NMOS 0.5/0.41 and 0.5/0.13 (enable), PMOS 1.0/0.41 and 1.0/0.13 (enable)
     - A, EN, ENB, Y, VDD, VSS
     - 11.90
   * - startup_nand
     - NMOS 0.5/0.13 in series (A next to Y), PMOS 1.0/0.13 in parallel
     - A, B, Y, VDD, VSS
     - 22.23
   * - delay_cell
     - two tristate_inverter and two tristate_sensitive on one output (D0 nominal, D0 sensitive, D1 nominal, D1 sensitive, left to right)
     - D0, D1, Y, EN0N, ENB0N, EN0S, ENB0S, EN1N, ENB1N, EN1S, ENB1S, VDD, VSS
     - 51.73
   * - decode_inverter
     - NMOS and PMOS 0.15/0.26
     - A, Y, VDD, VSS
     - 9.84
   * - decode_nand
     - NMOS and PMOS 0.15/0.26, NAND topology of startup_nand
     - A, B, Y, VDD, VSS
     - 21.37
   * - delay_pair
     - a forward and a mirrored return delay_cell, with 10 decode_inverter and 6 decode_nand gates
     - FIN, FOUT, RIN, ROUT, ACT, TURN, SENS, VDD, VSS
     - 753.8

The tri-state inverter is enabled with EN high and ENB low. The startup_nand accepts one finger only, because its sizing to a delay stage is set by width. The decode gates use minimum width and twice the minimum length, because they are static and their leakage counts against the standby row.

3 Delay cell and pair
=====================

The delay cell places its four tri-state inverters side by side on one template, whose heights follow the nominal widths so that the narrower sensitive tri-states keep the rails in line, and joins D0, D1 and Y on Metal3 tracks over the channel. In the pair, the forward cell F sits upright on a VSS rail that it shares with the return cell R, which is mirrored under it. Each row carries its decode gates beside its delay cell. The template of the pair adds five Metal3 track slots between each rail and the enable pads beside it, and every enable runs from its gate to its pad on one of them. The lowest slot of both rows lies over the shared VSS rail and carries SENS for both. FOUT reaches the D1 input of R on Metal4, and the two VDD rails are joined by a Metal2 strap beyond the decode.

The decode is listed below. Exactly one tri-state inverter of each cell is enabled for every code, and the forward cell's D1 input is tied low, so an inactive pair holds FOUT high.

.. list-table::
   :header-rows: 1

   * - Cell
     - Enabled tri-state
     - Condition
   * - F
     - D0 nominal (FIN)
     - ACT high, SENS low
   * - F
     - D0 sensitive (FIN)
     - ACT high, SENS high
   * - F
     - D1 nominal (tied low)
     - ACT low
   * - R
     - D0 nominal (RIN)
     - TURN low, SENS low
   * - R
     - D0 sensitive (RIN)
     - TURN low, SENS high
   * - R
     - D1 nominal (FOUT)
     - TURN high, SENS low
   * - R
     - D1 sensitive (FOUT)
     - TURN high, SENS high

4 Benches
=========

4.1 Tri-state inverter
----------------------

``bench/tristate_inverter.spice`` drives the tri-state inverter from a second tri-state inverter and loads its output as a delay-cell output is loaded in the loop: three disabled tri-state drains besides its own, and four tri-state inputs. The driver's output carries the same load, so that the input edge has the slew of a loop node. The delay is taken from 50 % of the input to 50 % of the output. The disabled leakage is read from an operating point, with Y held at VDD and A high (off NMOS enable device) and with Y held at 0 and A low (off PMOS enable device).

The figures below are from the extracted layout, in ``signoff run`` at the five corners of the specification, in the last CI run listed in section 4 of the design review table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Larger delay (ps)
     - Larger leakage (pA)
   * - tt, 1.20 V, 27 C
     - 202.9
     - 46.0
   * - ss, 1.08 V, 125 C
     - 334.5
     - 390.0
   * - ff, 1.32 V, -40 C
     - 131.3
     - 21.9
   * - sf, 1.20 V, 27 C
     - 214.0
     - 147.3
   * - fs, 1.20 V, 27 C
     - 205.5
     - 29.2

The project's own rows in ``signoff/tro.toml`` hold the larger delay to 380 ps and the larger leakage to 600 pA at every corner. The delay limit leaves 25 % over the worst schematic figure (303.8 ps at ss) for wiring, and the extracted figure is about 10 % above the schematic. At tt the edge delays were also taken from a five-stage ring of the same stage and load, run apart from the project (177.2 ps rise and 188.0 ps fall against 180.9 ps and 187.5 ps from the bench on the schematic), so the bench is not off by a swapped edge or a factor of two.

Note that ss at 125 C is not the leakiest condition. A single off PMOS enable device leaks about 500 pA at ff, 1.32 V and 27 C, which is no sign-off corner of the cell bench. That figure is what sets the loop's standby share in the design review table (finding F-1).

4.2 Delay cell ring
-------------------

``bench/delay_ring.spice`` runs two rings of five delay cells, one through the nominal D0 tri-states and one through the sensitive ones. Each ring node also drives the D1 inputs of a return cell, so that it carries the loop's fanout of four tri-state drains and four tri-state inputs. Each ring is held for 1 ns with its first cell on D1 and then closed, and its frequency is taken over two periods from the second rising edge of node 1. The nominal cell delay is half a period over five, and the current is the supply's average over those periods.

The figures below are from the extracted layout in one run of ``signoff run signoff/tro.toml``, with the 0.41 um sensitive tri-state (``build/signoff/tro/spec/ring/<corner>/run.log``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal ring (MHz)
     - Sensitive ring (MHz)
     - Delay ratio r
     - Nominal cell delay (ps)
     - Nominal ring current (uA)
   * - tt, 1.20 V, 27 C
     - 362.7
     - 217.2
     - 1.670
     - 275.7
     - 61.1
   * - ss, 1.08 V, 125 C
     - 223.5
     - 132.5
     - 1.686
     - 447.4
     - 33.1
   * - ff, 1.32 V, -40 C
     - 556.8
     - 330.3
     - 1.686
     - 179.6
     - 107.4
   * - sf, 1.20 V, 27 C
     - 368.1
     - 216.7
     - 1.699
     - 271.7
     - 62.3
   * - fs, 1.20 V, 27 C
     - 356.9
     - 217.3
     - 1.642
     - 280.2
     - 60.0

The project's row ``delay_ratio`` holds r between 1.5 and 2.5 at every corner (design review DR-4). With the NAND counted as 1.5 cell delays, the span at Sensitivity 7 is (9.5 + 14r) / (1.5 + 8r), which is 2.206 at the largest r above (sf), so the bound of 2.2 holds by a small margin. On this layout r is about 0.02 lower than in the nine-cell schematic ring of the Nonaring sensitive delay cell study (1.722 at sf), where the narrow cell drawn before had risen by about 0.09. Each long input device adds gate area to every loop node, so the nominal cell is 56 % slower than with the narrow cell (177.1 ps at tt before) at about the same current. The table below gives the TRO estimate at each corner from the figures above, with the loop as 9.5 + 2 x Length cell delays (the NAND counted as 1.5) and every sensitive cell r times slower: Length 0 at Sensitivity 0 is 1 / (2 x 9.5 x d), Length 7 at Sensitivity 0 is 1 / (2 x 23.5 x d), Length 0 at Sensitivity 7 is 1 / (2 x (1.5 + 8r) x d) and Length 7 at Sensitivity 7 is 1 / (2 x (9.5 + 14r) x d), with d the nominal cell delay. It is arithmetic on the ring figures of the run named above, not a simulation of the TRO.

.. list-table::
   :header-rows: 1

   * - Corner
     - Length 0, Sensitivity 0 (MHz)
     - Length 7, Sensitivity 0 (MHz)
     - Length 0, Sensitivity 7 (MHz)
     - Length 7, Sensitivity 7 (MHz)
     - Span at Sensitivity 7
   * - tt, 1.20 V, 27 C
     - 190.9
     - 77.2
     - 122.0
     - 55.2
     - 2.213
   * - ss, 1.08 V, 125 C
     - 117.6
     - 47.6
     - 74.6
     - 33.8
     - 2.209
   * - ff, 1.32 V, -40 C
     - 293.0
     - 118.5
     - 185.7
     - 84.1
     - 2.209
   * - sf, 1.20 V, 27 C
     - 193.7
     - 78.3
     - 121.9
     - 55.3
     - 2.206
   * - fs, 1.20 V, 27 C
     - 187.8
     - 75.9
     - 121.9
     - 54.9
     - 2.220

The span at Sensitivity 0 is 23.5 / 9.5 = 2.474 at every corner by this estimate. The schematic loop with the 0.41 um cell (Nonaring sensitive delay cell study, section 12.2, at Length 4 and 7 per corner) runs faster than this estimate: at tt, Length 7, Sensitivity 0 it gives 84.18 MHz at 1.08 V and 130.48 MHz at 1.32 V, about 105 MHz at 1.2 V by their geometric mean, against 77.2 MHz here. Part of that is the loop's lighter fanout (a return cell drives half the fanout of the forward cell that the ring models) and part is the wiring that the schematic lacks; the two are not separated here. Against the path of 50 gates (Nonaring critical-path replica, section 4) the loop at Length 4 runs below the path at every corner, so the depth must grow until every corner calibrates at Length 4 or above (Nonaring critical-path replica, section 3; ``nonaring:study:calibration``).

Before the sensitive tri-state was chosen, the rings were run with a stacked variant (three devices in series on each side). A nine-cell ring of that variant, run once on the schematic at ss with ``signoff sim signoff/tro.toml ring --schematic --corner ss``, gave r = 1.6595 and 333.4 ps per nominal cell against 1.6586 and 332.0 ps from the five-cell ring, so the figures do not depend on the ring length. The five-cell ring of the present cells at ss takes 10.9 s of one core for 30 ns on the extracted layout (design review DR-1).

4.3 Delay pair
--------------

``bench/delay_pair.spice`` runs eight pairs, one for each level of ACT, TURN and SENS, with FIN and RIN at opposite levels, and counts the output levels of both cells that differ from the truth table of section 3 (row ``pair_logic``, at most 0). A cell that drove from both inputs, or from none, would sit away from the expected rail and be counted. ``bench/delay_pair_select.spice`` measures the forward delay (FIN to FOUT) and the turn delay (FOUT to ROUT) with SENS low and high, and the row ``pair_select`` holds the smaller ratio above 1.3, so that SENS is seen to move both cells onto their sensitive tri-states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Truth-table errors
     - Smaller select ratio
   * - tt, 1.20 V, 27 C
     - 0
     - 1.541
   * - ss, 1.08 V, 125 C
     - 0
     - 1.607
   * - ff, 1.32 V, -40 C
     - 0
     - 1.494
   * - sf, 1.20 V, 27 C
     - 0
     - 1.564
   * - fs, 1.20 V, 27 C
     - 0
     - 1.522

The fault ``decode_swapped`` (``tests/faults/decode_swapped.patch``) feeds SENS in place of its complement to one forward decode NAND, in layout and schematic alike, so that LVS still matches. The forward cell is then left undriven with ACT high and SENS low. On a patched copy, ``signoff sim signoff/tro.toml pair --corner tt`` counted three errors, and the faults check of ``signoff run`` passes, which means that the row failed on its copy.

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

The cells signed off so far are listed below. Each is drawn by ``layout/CELL.tcl`` and described by ``netlist/CELL.spice``.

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
   * - startup_nand
     - NMOS 0.5/0.13 in series (A next to Y), PMOS 1.0/0.13 in parallel
     - A, B, Y, VDD, VSS
     - 22.23

The tri-state inverter is enabled with EN high and ENB low. The areas are the figures of ``signoff run signoff/tro.toml`` in the CI run of section 3 of the design review table.

3 Tri-state inverter bench
==========================

``bench/tristate_inverter.spice`` drives the tri-state inverter from a second tri-state inverter and loads its output as a delay-cell output is loaded in the loop: three disabled tri-state drains besides its own, and four tri-state inputs. The driver's output carries the same load, so that the input edge has the slew of a loop node. The delay is taken from 50 % of the input to 50 % of the output. The disabled leakage is read from an operating point, with Y held at VDD and A high (off NMOS enable device) and with Y held at 0 and A low (off PMOS enable device).

The figures below are from the extracted layout, in the same ``signoff run`` at the five corners of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Larger delay (ps)
     - Larger leakage (pA)
   * - tt, 1.20 V, 27 C
     - 203.6
     - 46.0
   * - ss, 1.08 V, 125 C
     - 335.7
     - 390.0
   * - ff, 1.32 V, -40 C
     - 131.8
     - 21.9
   * - sf, 1.20 V, 27 C
     - 214.8
     - 147.3
   * - fs, 1.20 V, 27 C
     - 206.3
     - 29.2

The project's own rows in ``signoff/tro.toml`` hold the larger delay to 380 ps and the larger leakage to 600 pA at every corner. The delay limit leaves 25 % over the worst schematic figure (303.8 ps at ss) for wiring, and the extracted figure is about 10 % above the schematic. At tt the edge delays were also taken from a five-stage ring of the same stage and load, run apart from the project (177.2 ps rise and 188.0 ps fall against 180.9 ps and 187.5 ps from the bench on the schematic), so the bench is not off by a swapped edge or a factor of two.

Note that ss at 125 C is not the leakiest condition. A single off PMOS enable device leaks about 500 pA at ff, 1.32 V and 27 C, which is no sign-off corner of the cell bench. That figure is what sets the loop's standby share in the design review table (finding F-1).

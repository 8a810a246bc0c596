# Nonaring

Nonaring is a library of Magic Tcl layout generators for the IHP SG13G2 1.2 V CMOS devices (sg13_lv_nmos and sg13_lv_pmos), and the blocks built from those generators alone. The first block is a telescopic tunable replica oscillator (TRO). Every layout is drawn from Magic paint by the project's own Tcl, every schematic is a SPICE netlist, and every bench is an ngspice deck.

## 1 Cells

The cells signed off so far are listed below. Each carries a substrate tap under VSS and a well tap under VDD, and each is signed off on its own. `doc/cells.rst` gives their devices, areas and bench figures.

| Cell | Function | Ports |
|---|---|---|
| tristate_inverter | tri-state inverter, NMOS 0.5/0.13, PMOS 1.0/0.13 | A, EN, ENB, Y, VDD, VSS |
| tristate_inverter_x2 | the same, two fingers | A, EN, ENB, Y, VDD, VSS |
| tristate_sensitive | supply-sensitive tri-state, the tri-state inverter with 0.41 um input devices | A, EN, ENB, Y, VDD, VSS |
| startup_nand | two-input start-up NAND | A, B, Y, VDD, VSS |
| delay_cell | inverting 2:1 multiplexer of four tri-states | D0, D1, Y, EN0N, ENB0N, EN0S, ENB0S, EN1N, ENB1N, EN1S, ENB1S, VDD, VSS |
| decode_inverter, decode_nand | minimum-size gates of the enable decode and the decoders | A, (B,) Y, VDD, VSS |
| delay_pair | forward and return delay cells with their enable decode | FIN, FOUT, RIN, ROUT, ACT, TURN, SENS, VDD, VSS |
| length_decoder | LEN[2:0] into the one-hot turn lines and the thermometer of active pairs | LEN0 to LEN2, TURN4 to TURN11, ACT5 to ACT11, VDD, VSS |
| sensitivity_decoder | SEN[2:0] into the thermometer of sensitive pairs | SEN0 to SEN2, SENS1 to SENS7, VDD, VSS |
| output_buffer | two-stage buffer from the start-up NAND to CLK, for 30 fF | A, Y, VDD, VSS |
| guarded_delay_cell | delay_cell with its NMOS in a p+ ring and its PMOS in an n+ ring | as delay_cell |
| tristate_row | four tri-state inverters between two dummies, inside both rings | A1, EN1, ENB1, Y1 to A4, EN4, ENB4, Y4, VDD, VSS |
| tro | the telescopic tunable replica oscillator: start-up NAND, eleven delay pairs in one row with dummies at both ends, both decoders and the output buffer, each group inside its p+ and n+ rings | EN, LEN0 to LEN2, SEN0 to SEN2, CLK, VDD, VSS |

NMOS and PMOS gates are separate poly, and every net that joins the two halves crosses a channel between them on Metal2 only. A block can therefore run the inner sides of a p+ and an n+ guard ring through that channel without cutting a gate or an output.

The critical-path replica that the TRO is calibrated against is built from the kit's sg13g2_stdcell netlists in `bench/path/` and described in `doc/path.rst`. Its maximum frequency at every corner, supply and temperature of the specification is committed in `bench/path/table.csv`, written by `tclsh bench/path/table.tcl write`, and every absolute TRO frequency set against it comes from `bench/tro/frequency.tcl` at the accurate step.

Each process corner runs the TRO at one calibrated code, committed in `calibration/codes.tcl` and written by `tclsh calibration/calibrate.tcl` from the extracted TRO that `signoff` writes (several core-hours, outside CI). The track bench, `bench/tro/track.tcl`, runs that code at the five supplies of its corner in `signoff run` and prints the least and greatest margin below the path. `doc/calibration.rst` gives the codes, margins and guardband.

The period jitter of the extracted TRO at Length 4, Sensitivity 4 is measured at tt by `bench/jitter/jitter.tcl`, which puts a Gaussian current source on every loop net. The sources are sized against `.noise` by `tclsh bench/jitter/sizing.tcl` (committed in `bench/jitter/sources.tcl`), and `doc/cells.rst` (section 7.6) gives the sizing, the numerical floor and the figures.

Outside CI, `tclsh bench/crossings/crossings.tcl run -jobs N` runs every block's shortest bench where the specification's ranges cross (ss at -40 C, ff at 125 C, sf and fs at 1.08 V at both temperature ends, and the wires with resistance at the ff and ss sign-off corners), about 50 core-minutes in all, and `tclsh bench/crossings/crossings.tcl report` judges the runs and writes the tables of `doc/crossings.rst`. The TRO's runs there use `signoff/crossings.toml` and `signoff/crossings_rc.toml`, which add ngspice's KLU solver; sign-off keeps the default solver.

## 2 Tools

The project needs the tools below, all of which come with the chip machine. None is installed by the project, and none of their files is copied into it.

| Tool | Use |
|---|---|
| Magic 8.3 | runs the generators in batch and writes GDS |
| Netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| KLayout's Python module, in the interpreter that `PYTHON_EXE` names | the guard-ring check, `checks/guard_ring.py` |
| ngspice 45 | benches, run by `signoff` with one thread |
| OpenSTA (`sta`) | the static-timing comparison of the critical path, `bench/path/sta.tcl` |
| IHP SG13G2 PDK under `PDK_ROOT` | Magic technology, models and rule decks |
| `signoff` | the sign-off command installed on the machine |
| Tcl 8.6 with tcltest, GNU make, coreutils (`sha256sum`) | tests and build; the path table's and the TRO sweep's checksums |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`.

## 3 Commands

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every layout from source into `build/`, runs the guard-ring check and runs `signoff run signoff/tro.toml` |
| `make test` | runs the project's own tests and ends with `N passed, N failed` |

`make build`, `make check`, `make signoff`, `make path` and `make clean` run the parts alone. `make check` runs `checks/guard_ring.py` on every built cell that carries guard rings and fails if any gate lies outside a closed, contacted ring of its type. `make path` checks the committed path table against the checksums of its inputs, runs one of its points again (about three minutes of one core), and checks the path depth against the committed TRO figures, which must come from the netlist that `signoff` extracts. CI runs `.ci/run`, which checks the tools, runs the tests, builds, runs `make check`, signs off, runs the path table's check during signoff's fault stage, checks the path depth and the code table, prints the spans of the `undersized_tristate` fault beside the clean ones (`tclsh bench/tro/fault_span.tcl`) and prints `signoff/pending`. The design review table (section 4.4) gives where the time of a CI run goes.

## 4 Sign-off

The last line that `signoff` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, which holds every row, cell, check, fault and study of the specification not yet built or met. The specification is the three locked files `signoff/tro.limits.toml`, `signoff/reference.limits.toml` and `signoff/tro_starved.limits.toml`, copies that the project never edits. Only the first has a configuration so far (`signoff/tro.toml`); every row of the other two stands in `signoff/pending`.

Each fault that the specification names is a `[[fault]]` entry of `signoff/tro.toml`, planted by `signoff` in a copy of the project. The `undersized_tristate` fault draws and netlists the sensitive tri-state's input devices at 0.15 um and must fail the span row; the cell sheet (section 7.4) gives its spans at every corner.

## 5 Layout

| Folder | Contents |
|---|---|
| `lib/nonaring/` | generator package (`package require nonaring`) and `rules.tcl` |
| `layout/` | Magic Tcl scripts that draw the cells |
| `netlist/` | schematic netlists; `decoders.tcl` writes the two decoder netlists from the generators' gate plans |
| `bench/` | ngspice benches; `bench/path/` for the critical path and its table, `bench/tro/` for TRO frequencies at the accurate step and the track bench, `bench/jitter/` for the jitter bench and its noise sources, `bench/crossings/` for the crossing runs, `bench/loop/` and `bench/sensitivity/` for studies |
| `calibration/` | the calibration script, its delay model and the committed code table with its run figures |
| `checks/` | the guard-ring check, KLayout Python run on the GDS that Magic writes |
| `signoff/` | sign-off configuration, locked limits, pending list, `tro_rc.toml` for the wire-resistance study, and `crossings.toml` and `crossings_rc.toml` for the crossing runs (none of these three run in CI) |
| `tests/` | test runner and tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | design review table and design documents |

# ------------------------------------------------------------------------------
# Makefile  Build, sign-off and tests for Nonaring
# ------------------------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF  := signoff run signoff/tro.toml

LIBRARY  := $(wildcard lib/nonaring/*.tcl)
GDS      := build/gds/tristate_inverter.gds build/gds/tristate_inverter_x2.gds \
            build/gds/startup_nand.gds build/gds/tristate_sensitive.gds \
            build/gds/delay_cell.gds build/gds/decode_inverter.gds \
            build/gds/decode_nand.gds build/gds/delay_pair.gds \
            build/gds/length_decoder.gds build/gds/sensitivity_decoder.gds \
            build/gds/output_buffer.gds build/gds/guarded_delay_cell.gds \
            build/gds/tristate_row.gds build/gds/tro.gds

.PHONY: all build netlists check path path-table path-depth calibration-check signoff test clean

# Cells that carry guard rings, held to checks/guard_ring.py
RINGED   := guarded_delay_cell tristate_row tro

all: build check signoff path

build: $(GDS)

build/gds/tristate_inverter.gds build/gds/tristate_inverter_x2.gds &: layout/tristate_inverter.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

build/gds/startup_nand.gds: layout/startup_nand.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

build/gds/tristate_sensitive.gds build/gds/delay_cell.gds &: layout/delay_cell.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

build/gds/decode_inverter.gds build/gds/decode_nand.gds build/gds/delay_pair.gds &: layout/delay_pair.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

build/gds/length_decoder.gds build/gds/sensitivity_decoder.gds build/gds/output_buffer.gds &: layout/logic.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

build/gds/guarded_delay_cell.gds build/gds/tristate_row.gds &: layout/guarded.tcl $(LIBRARY)
	$(MAGIC) layout/run.tcl $< </dev/null

# The TRO reads every cell it places from build/gds
build/gds/tro.gds: layout/tro.tcl $(LIBRARY) build/gds/delay_pair.gds build/gds/startup_nand.gds \
                   build/gds/output_buffer.gds build/gds/length_decoder.gds \
                   build/gds/sensitivity_decoder.gds
	$(MAGIC) layout/run.tcl $< </dev/null

# The decoder netlists are generated from the gate plans that the layout uses
netlists: $(LIBRARY) netlist/decoders.tcl
	tclsh netlist/decoders.tcl

check: build
	@test -n "$(PYTHON_EXE)" || { echo "check: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	@status=0; for cell in $(RINGED); do \
	    $(PYTHON_EXE) checks/guard_ring.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# The committed path table against its inputs and one point run again
path-table:
	tclsh bench/path/table.tcl check

# Depth margins of the committed TRO end codes against the table. The end
# codes must come from the netlist that signoff extracts, so this runs after
# signoff.
path-depth:
	tclsh bench/path/depth.tcl

path: path-table path-depth

# The committed code table must come from the netlist that signoff extracts
# and from the committed path table
calibration-check:
	tclsh calibration/calibrate.tcl check

signoff: build
	$(SIGNOFF)

test:
	tclsh tests/run.tcl

clean:
	rm -rf build

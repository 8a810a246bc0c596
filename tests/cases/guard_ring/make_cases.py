#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  Writes the GDS cases of the guard_ring test
# ------------------------------------------------------------------------------
# $PYTHON_EXE tests/cases/guard_ring/make_cases.py FOLDER
# .gitignore hides GDS files, so the test writes the cases into a temporary
# folder each time. Each case is FOLDER/<case>.gds with one top cell named
# after the case (two_cells.gds holds two).
import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: make_cases.py FOLDER")
FOLDER = sys.argv[1]

LAYERS = {"nwell": 31, "activ": 1, "gatpoly": 5, "cont": 6, "metal1": 8, "psd": 14}
DBU = 0.001

# ==============================================================================
# Dimensions in um
# ==============================================================================
RING_SIZE    = 4.04   # 0.30 + 11 pitches, so the cut rows end 0.07 from each corner
CENTRED_SIZE = 4.03   # leaves 0.165 um at both ends of every centred cut row
RING_WIDTH   = 0.30
CUT          = 0.16
PITCH        = 0.34
CUT_INSET    = 0.07
WELL_MARGIN  = 0.24
PMOS_X       = 6.00   # left edge of the right-hand ring
GRID         = 0.005


def box(left, bottom, right, top):
    return db.Region(db.Box(round(left / DBU), round(bottom / DBU),
                            round(right / DBU), round(top / DBU)))


def empty_layers():
    return {name: db.Region() for name in LAYERS}


# ==============================================================================
# Devices
# ==============================================================================
# Channel along x at the ring centre: Activ 0.5 um wide, GatPoly 0.13 um long
def device(layers, x, pmos):
    centre = RING_SIZE / 2
    layers["activ"] += box(x + centre - 0.75, centre - 0.25, x + centre + 0.75, centre + 0.25)
    layers["gatpoly"] += box(x + centre - 0.065, centre - 0.43, x + centre + 0.065, centre + 0.43)
    if pmos:
        layers["psd"] += box(x + centre - 0.93, centre - 0.43, x + centre + 0.93, centre + 0.43)


# ==============================================================================
# Rings
# ==============================================================================
def ring_shape(x, y, size=RING_SIZE, pieces=False):
    width = RING_WIDTH
    if pieces:
        return (box(x, y, x + size, y + width)
                + box(x, y + size - width, x + size, y + size)
                + box(x, y + width, x + width, y + size - width)
                + box(x + size - width, y + width, x + size, y + size - width))
    return box(x, y, x + size, y + size) - box(x + width, y + width, x + size - width, y + size - width)


def ring_cuts(x, y, size=RING_SIZE):
    cuts = db.Region()
    count = round((size - 2 * CUT_INSET - CUT) / PITCH) + 1
    for step in range(count):
        offset = CUT_INSET + step * PITCH
        for left, bottom in ((x + offset, y + CUT_INSET),
                             (x + offset, y + size - CUT_INSET - CUT)):
            cuts += box(left, bottom, left + CUT, bottom + CUT)
        if 0 < step < count - 1:
            for left in (x + CUT_INSET, x + size - CUT_INSET - CUT):
                cuts += box(left, y + offset, left + CUT, y + offset + CUT)
    return cuts


# Cuts centred in contact areas as Magic places them: full-length rows along
# the bottom and top, and side columns stopping Cnt.b short of the rows
def centred_row(left, bottom, length, along_x):
    count = int((length + PITCH - CUT) // PITCH + 1e-9)
    start = round((length - (count * PITCH - (PITCH - CUT))) / 2 / GRID) * GRID
    cuts = db.Region()
    for step in range(count):
        offset = start + step * PITCH
        if along_x:
            cuts += box(left + offset, bottom, left + offset + CUT, bottom + CUT)
        else:
            cuts += box(left, bottom + offset, left + CUT, bottom + offset + CUT)
    return cuts


def centred_cuts(x, y, size):
    row = size - 2 * CUT_INSET
    column_start = CUT_INSET + CUT + (PITCH - CUT)
    column = size - 2 * column_start
    return (centred_row(x + CUT_INSET, y + CUT_INSET, row, True)
            + centred_row(x + CUT_INSET, y + size - CUT_INSET - CUT, row, True)
            + centred_row(x + CUT_INSET, y + column_start, column, False)
            + centred_row(x + size - CUT_INSET - CUT, y + column_start, column, False))


def ring(layers, x, y, kind, size=RING_SIZE, pieces=False, cuts=True, metal=True, centred=False):
    shape = ring_shape(x, y, size, pieces)
    layers["activ"] += shape
    if kind == "p+":
        layers["psd"] += shape
    if cuts:
        layers["cont"] += centred_cuts(x, y, size) if centred else ring_cuts(x, y, size)
    if metal:
        layers["metal1"] += shape


# ==============================================================================
# Layouts
# ==============================================================================
# NMOS in a p+ ring on the left, PMOS in an n+ ring on the right, where one
# NWell covers the PMOS and its ring
def base(p_ring=True, n_ring=True, gates=True, pieces=False, centred=False):
    layers = empty_layers()
    device(layers, 0.0, pmos=False)
    device(layers, PMOS_X, pmos=True)
    layers["nwell"] += box(PMOS_X - WELL_MARGIN, -WELL_MARGIN,
                           PMOS_X + RING_SIZE + WELL_MARGIN, RING_SIZE + WELL_MARGIN)
    size = CENTRED_SIZE if centred else RING_SIZE
    if p_ring:
        ring(layers, 0.0, 0.0, "p+", size, pieces, centred=centred)
    if n_ring:
        ring(layers, PMOS_X, 0.0, "n+", size, pieces, centred=centred)
    if not gates:
        layers["gatpoly"] = db.Region()
    return layers


# n+ ring in its own ring of NWell around the NMOS, p+ ring around the PMOS
# with the NWell cut back to the PMOS
def swapped():
    layers = empty_layers()
    device(layers, 0.0, pmos=False)
    device(layers, PMOS_X, pmos=True)
    ring(layers, 0.0, 0.0, "n+")
    inner = RING_WIDTH + WELL_MARGIN
    layers["nwell"] += (box(-WELL_MARGIN, -WELL_MARGIN, RING_SIZE + WELL_MARGIN, RING_SIZE + WELL_MARGIN)
                        - box(inner, inner, RING_SIZE - inner, RING_SIZE - inner))
    ring(layers, PMOS_X, 0.0, "p+")
    centre = RING_SIZE / 2
    layers["nwell"] += box(PMOS_X + centre - 1.12, centre - 0.62, PMOS_X + centre + 1.12, centre + 0.62)
    return layers


def gap_5nm():
    layers = base()
    cut = box(0.0, 2.0, RING_WIDTH, 2.005)
    layers["activ"] -= cut
    layers["psd"] -= cut
    return layers


def contacts_removed():
    layers = base()
    layers["cont"] -= box(PMOS_X + RING_SIZE - RING_WIDTH, 0.0, PMOS_X + RING_SIZE, RING_SIZE)
    return layers


# The bottom side of the p+ ring meets the right side only at a corner point
def corner_touch():
    layers = base()
    corner = box(RING_SIZE - RING_WIDTH, 0.0, RING_SIZE, RING_WIDTH)
    for name in ("activ", "psd", "cont", "metal1"):
        layers[name] -= corner
    return layers


# The seventh cut of the bottom row of the p+ ring (x 2.11 to 2.27 um)
def one_cut_missing():
    layers = base()
    layers["cont"] -= box(2.10, 0.0, 2.30, RING_WIDTH)
    return layers


def metal1_missing():
    layers = base()
    layers["metal1"] -= box(0.0, RING_SIZE - RING_WIDTH, RING_SIZE, RING_SIZE)
    return layers


# NWell edge across the middle of the NMOS gate
def gate_on_well_edge():
    layers = base()
    layers["nwell"] += box(RING_SIZE / 2, 1.5, 2.6, 2.5)
    return layers


# Second p+ ring inside the first, without cuts or Metal1
def nested(outer_metal=True):
    layers = base()
    ring(layers, 0.7, 0.7, "p+", size=RING_SIZE - 1.4, cuts=False, metal=False)
    if not outer_metal:
        layers["metal1"] -= box(0.0, RING_SIZE - RING_WIDTH, RING_SIZE, RING_SIZE)
    return layers


# A good inner p+ ring inside an outer one that lacks Metal1 over its top side
def nested_outer_bad():
    layers = base()
    layers["metal1"] -= box(0.0, RING_SIZE - RING_WIDTH, RING_SIZE, RING_SIZE)
    ring(layers, 0.7, 0.7, "p+", size=RING_SIZE - 1.4, centred=True)
    return layers


CASES = {
    "good":              lambda: base(),
    "pieces_abut":       lambda: base(pieces=True),
    "centred_cuts":      lambda: base(centred=True),
    "gap_5nm":           gap_5nm,
    "corner_touch":      corner_touch,
    "contacts_removed":  contacts_removed,
    "one_cut_missing":   one_cut_missing,
    "metal1_missing":    metal1_missing,
    "swapped":           swapped,
    "ring_missing":      lambda: base(n_ring=False),
    "gate_on_well_edge": gate_on_well_edge,
    "no_gate":           lambda: base(gates=False),
    "no_ring_layer":     lambda: base(p_ring=False, n_ring=False),
    "nested":            lambda: nested(),
    "nested_bad":        lambda: nested(outer_metal=False),
    "nested_outer_bad":  nested_outer_bad,
}


# ==============================================================================
# Writing
# ==============================================================================
def fill(layout, cell, layers):
    for name, region in layers.items():
        cell.shapes(layout.layer(LAYERS[name], 0)).insert(region)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


os.makedirs(FOLDER, exist_ok=True)
for name, make in CASES.items():
    layout = new_layout()
    fill(layout, layout.create_cell(name), make())
    layout.write(os.path.join(FOLDER, name + ".gds"))

# Rings in a subcell placed in the top cell
layout = new_layout()
top = layout.create_cell("hierarchy")
rings = layout.create_cell("hierarchy_rings")
devices = base(p_ring=False, n_ring=False)
fill(layout, top, devices)
ring_layers = empty_layers()
ring(ring_layers, 0.0, 0.0, "p+")
ring(ring_layers, PMOS_X, 0.0, "n+")
fill(layout, rings, ring_layers)
top.insert(db.CellInstArray(rings.cell_index(), db.Trans()))
layout.write(os.path.join(FOLDER, "hierarchy.gds"))

layout = new_layout()
for name in ("ring_a", "ring_b"):
    fill(layout, layout.create_cell(name), base())
layout.write(os.path.join(FOLDER, "two_cells.gds"))

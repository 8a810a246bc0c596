#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guard_ring.py  Guard ring check on a Magic GDS for SG13G2
# ------------------------------------------------------------------------------
# $PYTHON_EXE checks/guard_ring.py GDS [--cell NAME]
#
# Every NMOS gate must lie in a closed p+ ring and every PMOS gate in a closed
# n+ ring, and that ring must carry contacts and Metal1 all the way round. One
# line is printed per failing gate, then a summary line. The exit status is 0
# only when every gate passes.
import os
import sys
import traceback

import klayout.db as db

# ==============================================================================
# Rules
# ==============================================================================
NWELL   = 31
ACTIV   = 1
GATPOLY = 5
CONT    = 6
METAL1  = 8
PSD     = 14

# Every point of a ring must lie within 0.25 um of a cut on it. A row of cuts
# centred in its contact area, as Magic places them, leaves up to 0.235 um at
# a ring corner (0.07 um Activ enclosure plus half the unused row length). A
# row with one cut left out leaves 0.52 um between cuts, whose midpoint is
# 0.26 um away. The contact pitch itself (0.34 um, Cnt.a plus Cnt.b, "SG13G2
# Layout Rules", section 5.14) would pass such a row.
CONTACT_REACH  = 0.25   # um
CLOSE_DISTANCE = 0.50   # um, closes gaps up to 1 um

USAGE = "usage: guard_ring.py GDS [--cell NAME]"


class Error(Exception):
    pass


# ==============================================================================
# Geometry
# ==============================================================================
def merge(region, coherent=False):
    """Merged copy. Polygons that only touch at a corner stay apart unless
    coherent is set."""
    return region.merged(not coherent, 0)


def read_layer(layout, cell, number):
    index = layout.find_layer(db.LayerInfo(number, 0))
    if index is None:
        return db.Region()
    return merge(db.Region(cell.begin_shapes_rec(index)))


def enclosing(polygons, gate):
    """(polygon, hole index) of every hole that holds the gate, innermost first."""
    found = []
    for polygon in polygons:
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if not gate.bbox().inside(hole.bbox()):
                continue
            if (db.Region(gate) - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, index))
    found.sort(key=lambda item: item[0])
    return [(polygon, index) for area, polygon, index in found]


def encloses(region, gate, coherent=False):
    return bool(enclosing(merge(region, coherent).each(), gate))


# Points where a hole meets the hull or another hole, that is, where the ring
# is closed only through a corner
def corner_contacts(polygon, hole):
    points = [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    others = [(point.x, point.y) for point in polygon.each_point_hull()]
    for index in range(polygon.holes()):
        if index != hole:
            others += [(point.x, point.y) for point in polygon.each_point_hole(index)]
    return sorted({point for point in points if points.count(point) > 1 or point in others})


# ==============================================================================
# Ring check
# ==============================================================================
class Check:

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.nwell = read_layer(layout, cell, NWELL)
        activ = read_layer(layout, cell, ACTIV)
        gatpoly = read_layer(layout, cell, GATPOLY)
        psd = read_layer(layout, cell, PSD)
        self.cont = read_layer(layout, cell, CONT)
        self.metal1 = read_layer(layout, cell, METAL1)

        self.gates = list(merge(gatpoly & activ).each())
        self.taps = {
            "p+": merge((activ & psd) - self.nwell - gatpoly),
            "n+": merge((activ & self.nwell) - psd - gatpoly),
        }
        self.rings = {kind: [polygon for polygon in tap.each() if polygon.holes()]
                      for kind, tap in self.taps.items()}

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def stretch(self, box):
        return f"from {self.point(box.left, box.bottom)} to {self.point(box.right, box.top)} um"

    def gate_type(self, gate):
        region = db.Region(gate)
        if (region - self.nwell).is_empty():
            return "pmos"
        if (region & self.nwell).is_empty():
            return "nmos"
        return None

    # Reasons a closed ring fails, empty when it is contacted and metalled
    def ring_faults(self, kind, ring, gate):
        region = db.Region(ring)
        faults = []

        cuts = self.cont & region
        bare = merge(region - cuts.sized(self.to_dbu(CONTACT_REACH)))
        for piece in bare.each():
            faults.append(f"{kind} ring has no contact over a stretch {self.stretch(piece.bbox())}")

        if not encloses(self.metal1 & region, gate):
            for piece in merge(region - self.metal1).each():
                faults.append(f"{kind} ring has no Metal1 over a stretch {self.stretch(piece.bbox())}")
        return faults

    # Gaps that keep the tap from enclosing the gate, as points in dbu. A
    # corner contact is kept as a join in the closed tap because closing does
    # not fill an outer corner notch.
    def gaps(self, kind, gate):
        tap = self.taps[kind]
        distance = self.to_dbu(CLOSE_DISTANCE)
        closed = merge(tap.sized(distance).sized(-distance), coherent=True)
        rings = enclosing(closed.each(), gate)
        if not rings:
            return None
        polygon, hole = rings[0]
        ring = db.Region(polygon)
        fills = list(merge(ring - tap).each())
        needed = [fill for fill in fills
                  if not encloses(ring - db.Region(fill), gate, coherent=True)]
        points = [self.centre(fill) for fill in needed or fills]
        return points + corner_contacts(polygon, hole)

    def faults(self, kind, gate):
        rings = enclosing(self.rings[kind], gate)
        if rings:
            innermost = None
            for ring, hole in rings:
                faults = self.ring_faults(kind, ring, gate)
                if not faults:
                    return []
                innermost = innermost or faults
            return innermost

        gaps = self.gaps(kind, gate)
        if not gaps:
            return [f"no {kind} ring"]
        return [f"{kind} ring open at {self.point(*gap)} um" for gap in gaps]

    @staticmethod
    def centre(polygon):
        box = polygon.bbox()
        return (box.left + box.right) / 2, (box.bottom + box.top) / 2

    def run(self, name):
        if not self.gates:
            raise Error(f"{name}: no gate, nothing to check")
        if self.taps["p+"].is_empty() and self.taps["n+"].is_empty():
            raise Error(f"{name}: no ring layer (no p+ or n+ tap)")

        counts = {"nmos": 0, "pmos": 0}
        failing = 0
        for gate in self.gates:
            where = self.point(*self.centre(gate))
            kind = self.gate_type(gate)
            if kind is None:
                print(f"guard_ring: gate at {where} um: gate crosses the NWell edge")
                failing += 1
                continue
            counts[kind] += 1
            faults = self.faults("p+" if kind == "nmos" else "n+", gate)
            if faults:
                print(f"guard_ring: {kind} gate at {where} um: " + "; ".join(faults))
                failing += 1

        rings_p = len(self.rings["p+"])
        rings_n = len(self.rings["n+"])
        print(f"guard_ring: {name}: {len(self.gates)} gates ({counts['nmos']} nmos, "
              f"{counts['pmos']} pmos), {rings_p + rings_n} rings ({rings_p} p+, "
              f"{rings_n} n+), {failing} failing")
        return 1 if failing else 0


# ==============================================================================
# Command line
# ==============================================================================
def parse(arguments):
    paths = []
    cell = None
    index = 0
    while index < len(arguments):
        argument = arguments[index]
        if argument == "--cell":
            if index + 1 >= len(arguments):
                raise Error("--cell needs a cell name\n" + USAGE)
            cell = arguments[index + 1]
            index += 2
            continue
        if argument.startswith("-"):
            raise Error(f"unknown option {argument}\n{USAGE}")
        paths.append(argument)
        index += 1
    if len(paths) != 1:
        raise Error(USAGE)
    return paths[0], cell


def top_cell(layout, name):
    if name is not None:
        if not layout.has_cell(name):
            raise Error(f"no cell {name} in the GDS")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise Error("no cell in the GDS")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Error(f"{len(tops)} top cells ({names}), choose one with --cell")
    return tops[0]


def main(arguments):
    path, name = parse(arguments)
    if not os.path.isfile(path):
        raise Error(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Error(f"cannot read {path}: {error}")
    cell = top_cell(layout, name)
    return Check(layout, cell).run(cell.name)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Error as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception:
        print("guard_ring: unexpected error", file=sys.stderr)
        traceback.print_exc()
        sys.exit(2)

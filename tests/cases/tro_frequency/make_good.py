#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_good.py  Writes the good/ run logs of the tro_frequency test case
# ------------------------------------------------------------------------------
# python3 tests/cases/tro_frequency/make_good.py FOLDER
# The logs are named run.log, as signoff leaves them, which .gitignore hides,
# so the test writes them into a temporary folder each time.
# Made-up frequencies from a simple delay model: Length code L is 9.5 + 2L
# cell delays, and each Sensitivity code at Length 7 adds 1.3; each corner
# scales the whole by its own factor.
import os
import sys

if len(sys.argv) != 2:
    sys.exit("usage: make_good.py FOLDER")
BASE = sys.argv[1]
CORNERS = {"tt": 1.0, "ss": 0.6, "ff": 1.4, "sf": 1.02, "fs": 0.98}

for corner, scale in CORNERS.items():
    for bench in ("length", "sensitivity"):
        folder = os.path.join(BASE, bench, corner)
        os.makedirs(folder, exist_ok=True)
        lines = ["* test case written by tests/cases/tro_frequency/make_good.py",
                 "t_first             =  1.0e-09"]
        if bench == "length":
            for sens, top in ((0, 280.0), (7, 175.0)):
                for length in range(8):
                    lines.append(f"freq{sens}{length} = {top * scale * 9.5 / (9.5 + 2 * length):.4f}")
        else:
            for sens in range(8):
                lines.append(f"freq{sens}7 = {110.0 * scale * 23.5 / (23.5 + 1.3 * sens):.4f}")
        lines.append("ngspice-45 done")
        with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")

#!/usr/bin/env python3
"""Prints the demo's table (make run): input, code, the ideal code floor(512*(x+1)) and the ideal
code of a converter whose full scale is +-VREF/(1+g), g the gain error that the datasheet gives
at tt (GAIN_TT: the top plates' own load besides the units); then which cells ran drawn.

Usage: demo_post.py RUN_FOLDER [DRAWN_CELL ...]"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, main_guard, read_table  # noqa: E402

XS = [-0.5, 0.0, 0.25, 0.75]       # the demo deck's x1..x4
VREF = 1.2
GAIN_TT = 0.031                    # the datasheet's gain error at tt, drawn cells (+3.1 %)
CELLS = ("bulrush_bootstrap", "bulrush_array", "bulrush_dacsw", "bulrush_comparator")


def main():
    rows = read_table(os.path.join(sys.argv[1], "demo_codes.txt"), 3, rows=5)
    print("%12s %8s %6s %6s %12s" % ("vin_diff_V", "x", "code", "ideal", "ideal_gain"))
    far = []
    for x, row in zip(XS, rows[1:]):
        ideal = min(1023, math.floor(512 * (x + 1)))
        ideal_g = min(1023, math.floor(512 * (x * (1 + GAIN_TT) + 1)))
        print("%12.4f %8.4f %6d %6d %12d" % (x * VREF, x, row[2], ideal, ideal_g))
        if abs(row[2] - ideal_g) > 8:
            far.append(x)
    drawn = sys.argv[2:]
    print("drawn and extracted (capacitance): %s; schematic: %s"
          % (", ".join(drawn) if drawn else "none", ", ".join(c for c in CELLS if c not in drawn) or "none"))
    if far:
        raise BenchError("a code is more than 8 LSB from its ideal with the datasheet's gain (x = %s)"
                         % ", ".join("%g" % x for x in far))


if __name__ == "__main__":
    main_guard(main)

#!/usr/bin/env python3
"""Prints the demo's table: input, code and ideal code floor(512*(x+1)) (make run)."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, main_guard, read_table  # noqa: E402

XS = [-0.5, 0.0, 0.25, 0.75]       # the demo deck's x1..x4
VREF = 1.2


def main():
    rows = read_table(os.path.join(sys.argv[1], "demo_codes.txt"), 3, rows=5)
    print("%12s %8s %6s %6s" % ("vin_diff_V", "x", "code", "ideal"))
    for x, row in zip(XS, rows[1:]):
        ideal = min(1023, math.floor(512 * (x + 1)))
        print("%12.4f %8.4f %6d %6d" % (x * VREF, x, row[2], ideal))
    if any(abs(r[2] - min(1023, math.floor(512 * (x + 1)))) > 8 for x, r in zip(XS, rows[1:])):
        raise BenchError("a code is more than 8 LSB from its ideal")


if __name__ == "__main__":
    main_guard(main)

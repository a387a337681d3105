#!/usr/bin/env python3
"""Power-down figure: the sum of each source's delivered current, a sinking source at zero.

Reads pd_currents.txt (VDDA, VREF, VCM, in nA, signed: positive = delivered), written by
benches/powerdown.sp in $SIGNOFF_DIR, and prints each part and idd_ua, positive.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, figure, main_guard, read_table, run_dir  # noqa: E402


def total_ua(rows):
    if [int(r[0]) for r in rows] != [1, 2, 3]:
        raise BenchError("current table must list sources 1, 2, 3 (VDDA, VREF, VCM)")
    parts = [max(0.0, r[1]) / 1000.0 for r in rows]
    return parts, sum(parts)


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    rows = read_table(os.path.join(d, "pd_currents.txt"), 2, rows=3)
    parts, total = total_ua(rows)
    for name, r in zip(("vdda", "vref", "vcm"), rows):
        print("source %s: %.3f nA delivered (signed)" % (name.upper(), r[1]))
    for name, p in zip(("vdda", "vref", "vcm"), parts):
        figure("i_%s_ua" % name, p, "%.4f")
    figure("idd_ua", total, "%.4f")


if __name__ == "__main__":
    main_guard(main)

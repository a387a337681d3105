#!/usr/bin/env python3
"""Wake figure: |first code - third code| after power-down, in LSB.

Reads wake_codes.txt, written by benches/wake.sp in $SIGNOFF_DIR. The conversions must end
where the bench's schedule puts them (EOC rises at 73.5, 85.5 and 97.5 clocks): a converter
that started late or early would be judged on the wrong codes.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import check_conversions, figure, main_guard, read_table, run_dir  # noqa: E402


def evaluate(rows):
    codes = check_conversions(rows, 3, 73.5)
    return abs(codes[0] - codes[2])


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    rows = read_table(os.path.join(d, "wake_codes.txt"), 3)
    err = evaluate(rows)
    print("codes after power-down: %d %d %d" % tuple(r[2] for r in rows))
    figure("first_code", rows[0][2], "%d")
    figure("settled_code", rows[2][2], "%d")
    figure("first_err_lsb", err, "%.0f")


if __name__ == "__main__":
    main_guard(main)

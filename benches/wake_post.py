#!/usr/bin/env python3
"""Wake figure: |first code - third code| after power-down, in LSB.

Reads wake_codes.txt, written by benches/wake.sp in $SIGNOFF_DIR. The conversions must end
where the bench's schedule puts them (EOC rises at 73.5, 85.5 and 97.5 clocks): a converter
that started late or early would be judged on the wrong codes.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, figure, main_guard, read_table, run_dir  # noqa: E402

TCLK_NS = 1e3 / 12.0
EOC_TOL_NS = 5.0


def evaluate(rows):
    if len(rows) != 3:
        raise BenchError("%d conversions read, 3 expected" % len(rows))
    for i, (k, te_ns, code) in enumerate(rows):
        expect = (73.5 + 12 * i) * TCLK_NS
        if int(k) != i or abs(te_ns - expect) > EOC_TOL_NS:
            raise BenchError("conversion %d ended at %.1f ns, expected %.1f ns" % (i, te_ns, expect))
        if code != int(code) or not 0 <= code <= 1023:
            raise BenchError("conversion %d: %g is not a code" % (i, code))
    return abs(rows[0][2] - rows[2][2])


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

#!/usr/bin/env python3
"""Linearity figure: codes against an endpoint fit, zero-input code subtracted.

Reads lin_codes.txt, written by benches/linearity.sp in $SIGNOFF_DIR, and the inputs of
tests/cases/linearity_inputs.sp. Prints max_err_lsb (the row's figure), the zero-input code,
the gain error from a least-squares line over the whole DC set (gain_err_pct, the gain-error
row's figure: design review G3; a line through two end codes moves by 0.11 % with either code's
last bit) and, beside it, the gain of the end-point line with its two end codes. Each
conversion's end (the EOC rise) must lie where the bench's input schedule assumes it, or the
input and the code would not belong together.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import (BenchError, check_conversions, figure, main_guard, read_params,  # noqa: E402
                     read_table, run_dir)


def endpoint_errors(xs, codes, zero_code):
    """Error of each code (zero-input code subtracted) from the line through the two end points.

    xs: inputs as a fraction of full scale; codes: their codes. Returns (errors in LSB, slope in
    codes per full-scale unit)."""
    if len(xs) != len(codes) or len(xs) < 3:
        raise BenchError("need at least three inputs with codes")
    rel = [c - zero_code for c in codes]
    i_lo = min(range(len(xs)), key=lambda i: xs[i])
    i_hi = max(range(len(xs)), key=lambda i: xs[i])
    if xs[i_hi] == xs[i_lo]:
        raise BenchError("the end points coincide")
    slope = (rel[i_hi] - rel[i_lo]) / (xs[i_hi] - xs[i_lo])
    fit = [rel[i_lo] + slope * (x - xs[i_lo]) for x in xs]
    return [r - f for r, f in zip(rel, fit)], slope


def lsq_slope(xs, codes, zero_code):
    """Slope, in codes per full-scale unit, of the least-squares line (with intercept) through
    the codes (zero-input code subtracted) against the inputs."""
    if len(xs) != len(codes) or len(xs) < 3:
        raise BenchError("need at least three inputs with codes")
    rel = [c - zero_code for c in codes]
    n = len(xs)
    mx = sum(xs) / n
    my = sum(rel) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("the inputs coincide")
    return sum((x - mx) * (y - my) for x, y in zip(xs, rel)) / sxx


def judged(rows, params):
    """The judged inputs, their codes and the zero-input code."""
    n = int(params["lin_n"])
    return ([params["lin_x%d" % i] for i in range(1, n - 1)], [rows[i][2] for i in range(1, n - 1)],
            rows[n - 1][2])


def evaluate(rows, params):
    check_conversions(rows, int(params["lin_n"]), 13.5)
    xs, codes, zero = judged(rows, params)
    errs, _ = endpoint_errors(xs, codes, zero)
    slope = lsq_slope(xs, codes, zero)
    return max(abs(e) for e in errs), zero, 100.0 * (slope / 512.0 - 1.0), errs


def endpoint_gain(rows, params):
    """The end-point line's gain error (%) and its two end codes (lowest and highest input)."""
    xs, codes, zero = judged(rows, params)
    _, slope = endpoint_errors(xs, codes, zero)
    lo = min(range(len(xs)), key=lambda i: xs[i])
    hi = max(range(len(xs)), key=lambda i: xs[i])
    return 100.0 * (slope / 512.0 - 1.0), codes[lo], codes[hi]


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    rows = read_table(os.path.join(d, "lin_codes.txt"), 3)
    params = read_params("tests/cases/linearity_inputs.sp")
    worst, zero, gain_pct, errs = evaluate(rows, params)
    for i, e in enumerate(errs, 1):
        print("input %d: x %+.5f code %d error %+.2f LSB" % (i, params["lin_x%d" % i], rows[i][2], e))
    figure("zero_code", zero, "%d")
    g_end, c_lo, c_hi = endpoint_gain(rows, params)
    print("end codes: %d at the lowest input, %d at the highest; end-point gain error %+.3f %%"
          % (c_lo, c_hi, g_end))
    figure("gain_end_pct", g_end, "%.3f")
    figure("gain_err_pct", gain_pct, "%.3f")
    figure("max_err_lsb", worst, "%.3f")


if __name__ == "__main__":
    main_guard(main)

#!/usr/bin/env python3
"""Group weights of the extracted array against the binary ideal, in LSB.

Reads array_weights.txt, written by benches/array_weights.sp in $SIGNOFF_DIR: for each bottom
plate (k = 9..0, P then N) its capacitance to TOPP and to TOPN, and the total of TOPP.

Cap k moves BPk and BNk by opposite steps, so the differential charge it puts on the top plates
is (C(BPk,TOPP) + C(BNk,TOPN) - C(BPk,TOPN) - C(BNk,TOPP)) / 2 a volt: its weight w_k. The unit
is the average over the whole array, sum(w) / 512, and cap k's error is w_k / unit - 2^(k-1)
(cap 0, the termination unit, against 1). One LSB is one unit (cap 1 alone). The figure is the
worst error over the ten groups; each side's own worst is printed too.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, figure, main_guard, read_table, run_dir  # noqa: E402

UNITS = 512


def ideal(k):
    return 2 ** (k - 1) if k else 1


def evaluate(rows):
    """Rows (k, side, c_topp, c_topn). Returns a dict of figures and the per-group table."""
    c = {}
    for k, side, cp, cn in rows:
        c[(int(k), int(side))] = (cp, cn)
    want = {(k, s) for k in range(10) for s in (0, 1)} | {(0, 2)}
    if set(c) != want:
        raise BenchError("plates read: %s" % sorted(c))
    w, wp, wn = {}, {}, {}
    for k in range(10):
        pp, pn = c[(k, 0)]
        np_, nn = c[(k, 1)]
        if min(pp, nn) <= 0:
            raise BenchError("cap %d: no charge on its own top plate (%g, %g fF)" % (k, pp, nn))
        w[k] = (pp + nn - pn - np_) / 2
        wp[k] = pp
        wn[k] = nn

    def errors(weights):
        unit = sum(weights.values()) / UNITS
        return unit, {k: weights[k] / unit - ideal(k) for k in weights}

    unit, err = errors(w)
    _, errp = errors(wp)
    _, errn = errors(wn)
    ctop, ctt = c[(0, 2)]
    own = sum(wp.values())
    return {
        "unit_ff": unit,
        "err": err,
        "weights": w,
        "weight_err_lsb": max(abs(e) for e in err.values()),
        "weight_err_p_lsb": max(abs(e) for e in errp.values()),
        "weight_err_n_lsb": max(abs(e) for e in errn.values()),
        "ctop_ff": ctop,
        "top_par_ff": ctop - own,
        "cross_ff": sum(c[(k, 1)][0] for k in range(10)),
        "topn_ff": ctt,
        # differential steps reach the top plates scaled by sum(w) / (C_TOPP + C(TOPP, TOPN)),
        # the coupling between the two top plates counting twice in differential mode
        "atten_pct": 100 * (1 - sum(w.values()) / (ctop + ctt)),
    }


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    rows = read_table(os.path.join(d, "array_weights.txt"), 4, 21)
    r = evaluate(rows)
    print("cap  weight (units)  ideal  error (LSB)")
    for k in range(9, -1, -1):
        print("%3d  %14.4f  %5d  %+.4f" % (k, r["weights"][k] / r["unit_ff"], ideal(k), r["err"][k]))
    figure("unit_ff", r["unit_ff"])
    figure("ctop_ff", r["ctop_ff"], "%.1f")
    figure("top_par_ff", r["top_par_ff"], "%.1f")
    figure("cross_ff", r["cross_ff"], "%.2f")
    figure("topn_ff", r["topn_ff"], "%.1f")
    figure("atten_pct", r["atten_pct"], "%.2f")
    figure("weight_err_p_lsb", r["weight_err_p_lsb"])
    figure("weight_err_n_lsb", r["weight_err_n_lsb"])
    figure("weight_err_lsb", r["weight_err_lsb"])


if __name__ == "__main__":
    main_guard(main)

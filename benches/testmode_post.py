#!/usr/bin/env python3
"""Test-mode figures: |V_T - V_N| and |V_T9 - V_N2| in LSB.

Reads tm_results.txt, written by benches/testmode.sp in $SIGNOFF_DIR: for phases 1..4 the
differential input (uV) while the tester reports, with that phase's window-edge flag and the
tester's fail flag, and a last line (phase 5) with fin and fail at the end of the run. The tester
bisects to 1/8 LSB (two DAC words of LSB/16) and reports word = lo, the last word found below the
transition, so the transition lies within 1/8 LSB above it and is taken half that step (LSB/16)
above.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import BenchError, figure, main_guard, read_table, run_dir  # noqa: E402

PHASES = ("V_N (511 -> 512)", "V_N2 (767 -> 768)", "V_T (major-carry state)", "V_T9 (cap 9 alone)")


def evaluate(rows, vref):
    """Returns the four transitions (uV), the two figures (LSB) and, per figure, whether it is
    only a lower bound (its test-frame search ended on its window's edge)."""
    if [int(r[0]) for r in rows] != [1, 2, 3, 4, 5]:
        raise BenchError("results must list phases 1..5")
    fin, fail = rows[4][2], rows[4][3]
    if fin < 0.5:
        raise BenchError("the tester did not finish")
    if fail > 0.5 or any(r[3] > 0.5 for r in rows[:4]):
        raise BenchError("the tester missed a conversion's eoc or its coarse step read no gain")
    edge = [r[2] > 0.5 for r in rows[:4]]
    # The two normal-mode transitions are the references: without them there is no figure.
    for i in (0, 1):
        if edge[i]:
            raise BenchError("the search for %s ended on its window's edge" % PHASES[i])
    lsb_uv = 2.0 * vref / 1024 * 1e6
    v = [r[1] + lsb_uv / 16.0 for r in rows[:4]]     # V_N, V_N2, V_T, V_T9 in uV
    return v, abs(v[2] - v[0]) / lsb_uv, abs(v[3] - v[1]) / lsb_uv, edge[2], edge[3]


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    if "SIGNOFF_VREF" not in os.environ:
        raise BenchError("SIGNOFF_VREF is not set (the corner's reference)")
    vref = float(os.environ["SIGNOFF_VREF"])
    rows = read_table(os.path.join(d, "tm_results.txt"), 4, rows=5)
    v, carry, cap9, carry_bound, cap9_bound = evaluate(rows, vref)
    for name, x in zip(("v_n_mv", "v_n2_mv", "v_t_mv", "v_t9_mv"), v):
        figure(name, x / 1000.0, "%.4f")
    # A test-frame search that ends on its +-2 LSB window's edge leaves the transition outside
    # the window: the figure printed is then the distance to that edge, a lower bound that
    # fails the 1 LSB rows, and the line below says so.
    for name, bound in (("carry_err_lsb", carry_bound), ("cap9_err_lsb", cap9_bound)):
        if bound:
            print("%s: the search ended on its window's edge; the figure is a lower bound" % name)
    figure("cap9_err_lsb", cap9, "%.3f")
    figure("carry_err_lsb", carry, "%.3f")


if __name__ == "__main__":
    main_guard(main)

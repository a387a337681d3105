#!/usr/bin/env python3
"""Reference energy per conversion of the ideal array, in Cu*VREF^2, by charge conservation.

Usage: python3 scripts/ideal_energy.py [code ...]     (no codes: all 1024, uniform)

Each side is a floating top plate over caps 9..1 (2^(k-1) units) and the termination unit at
VCM = VREF/2; no parasitics. An event moves some bottom plates; the top plate moves by
sum(C_k dV_k)/C_total, and VREF delivers sum over the plates on VREF after the event of
C_k (dV_k - dV_top). EMCS: cap 9 to p at r4; after decision j >= 2 a disagreeing decision
returns the previous cap to VCM first (its own event), then the next cap goes to p; decision
10 disagreeing resets cap 1 (as the sequencer does). MCS: cap 10-j goes to the sign of
decision j. A first-order check of the power bench's eref_cu, not the model.
"""
import sys

UNITS = {k: 2 ** (k - 1) for k in range(1, 10)}
CTOT = 512.0


def side_energy(events):
    """events: list of dicts {cap: new level} with levels in units of VREF (0, 0.5, 1)."""
    level = {k: 0.5 for k in UNITS}
    q = 0.0
    for ev in events:
        dv = {k: ev[k] - level[k] for k in ev}
        dtop = sum(UNITS[k] * dv[k] for k in dv) / CTOT
        for k in ev:
            level[k] = ev[k]
        q += sum(UNITS[k] * ((dv.get(k, 0.0)) - dtop) for k in UNITS if level[k] == 1.0)
    return q


def conversion(code, emcs=True):
    d = [(code >> (9 - b)) & 1 for b in range(10)]
    p = 1 if d[0] else -1
    ev_p, ev_n = [], []

    def move(cap, state):          # state +1: P plate to ground, N plate to VREF
        ev_p.append({cap: {1: 0.0, -1: 1.0, 0: 0.5}[state]})
        ev_n.append({cap: {1: 1.0, -1: 0.0, 0: 0.5}[state]})

    if emcs:
        move(9, p)
        for j in range(2, 11):
            if d[j - 1] != d[0]:
                move(11 - j, 0)
            if j <= 9:
                move(10 - j, p)
    else:
        for j in range(1, 10):
            move(10 - j, 1 if d[j - 1] else -1)
    return side_energy(ev_p) + side_energy(ev_n)


def main():
    codes = [int(c) for c in sys.argv[1:]] or list(range(1024))
    e = sum(conversion(c) for c in codes) / len(codes)
    m = sum(conversion(c, emcs=False) for c in codes) / len(codes)
    print("codes: %d  EMCS %.1f  MCS %.1f Cu*VREF^2  saving %.1f %%" % (len(codes), e, m, 100 * (1 - e / m)))


if __name__ == "__main__":
    main()

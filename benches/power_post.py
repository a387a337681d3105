#!/usr/bin/env python3
"""Power figures of bulrush-adc, and the early-reset order check.

Reads power_energy.txt, power_codes.txt and power_plates.txt, written by benches/power.sp in
$SIGNOFF_DIR. Over conversions 1..8 (8 us at 1 MS/s):
  analog_uw    = (E_VDDA + E_VREF + E_VCM) / 8 us, each source's energy clipped at zero;
  eref_pj      = E_VREF per conversion;
  eref_cu      = the same in units of Cu*VREF^2 (Cu = 10.125 fF, the nominal unit), against the
                 plan's 148.8 (EMCS, reset first) and 170.2 (plain MCS) for uniform codes;
  reset_lead_ns = over every early reset in the run (decision j >= 2 against the first), the
                 least time from the reset plate reaching VCM (within 20 mV) to the next plate
                 leaving it (half way towards its new level: ground when p = 1, VREF when
                 p = 0, on the P side). A reset that moves with the next cap, or later, gives
                 zero or less.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchio import (TCLK_NS, BenchError, check_conversions, figure, main_guard,  # noqa: E402
                     read_table, run_dir)

CU_F = 10.125e-15
VREF = 1.2
N_CONV = 8
AT_VCM_V = 0.02          # a plate within 20 mV of the VCM pin counts as at VCM
LEFT_VCM_V = 0.3         # a plate half way (0.3 V) towards its new level has left VCM. The
                         # reset of a large cap kicks the plates at VCM through the top plate
                         # the other way, towards the level the reset plate left (cap 9's
                         # reset at ss_cold: 0.30 V for about 1 ns), which is no move


def energies(rows):
    if [int(r[0]) for r in rows] != [1, 2, 3]:
        raise BenchError("energy table must list sources 1, 2, 3 (VDDA, VREF, VCM)")
    raw = [r[1] for r in rows]
    return raw, [max(0.0, e) for e in raw]


def check_codes(rows, n):
    return check_conversions(rows, n, 13.5)


def rising(n, m):
    """Rising edge r_m (m = 1..13) of conversion n, in ns."""
    return (1.5 + 12 * n + (m - 1)) * TCLK_NS


def reset_leads(codes, plates):
    """Lead of each early reset; codes[n] is the code that conversion n made.

    plates: rows of (t_s, bp9, bp8, ..., bp1, vcm)."""
    t = [r[0] * 1e9 for r in plates]
    if len(plates) < 2 or len(plates[0]) != 11:
        raise BenchError("plate table needs time, BP9..BP1 and VCM")

    def first(i_from, t_end, col, cond):
        for i in range(i_from, len(t)):
            if t[i] > t_end:
                return None
            if cond(plates[i][col] - plates[i][10]):
                return t[i]
        return None

    leads = []
    for n in range(1, len(codes)):
        bits = [(codes[n] >> (9 - b)) & 1 for b in range(10)]   # d1..d10
        for j in range(2, 10):                                 # decision j, reset cap 11-j
            if bits[j - 1] == bits[0]:
                continue
            k = 11 - j
            f = rising(n, j + 2) + 0.5 * TCLK_NS
            end = rising(n, 13)
            i0 = next((i for i, x in enumerate(t) if x >= f), None)
            if i0 is None:
                raise BenchError("plate table ends before %.1f ns" % f)
            col_k = 10 - k            # column of BPk: bp9 is column 1
            arrive = first(i0, end, col_k, lambda d: abs(d) < AT_VCM_V)
            if bits[0]:               # p = 1: P plates go to ground
                leave = first(i0, end, col_k + 1, lambda d: d < -LEFT_VCM_V)
            else:                     # p = 0: P plates go to VREF
                leave = first(i0, end, col_k + 1, lambda d: d > LEFT_VCM_V)
            if leave is None:
                raise BenchError("conversion %d: cap %d never left VCM" % (n, k - 1))
            leads.append(leave - (arrive if arrive is not None else end))
    if not leads:
        raise BenchError("the code set has no early reset to check")
    return leads


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else run_dir()
    raw, e = energies(read_table(os.path.join(d, "power_energy.txt"), 2, rows=3))
    codes = check_codes(read_table(os.path.join(d, "power_codes.txt"), 3), N_CONV + 1)
    plates = read_table(os.path.join(d, "power_plates.txt"), 11)
    leads = reset_leads(codes, plates)
    for name, r, c in zip(("VDDA", "VREF", "VCM"), raw, e):
        print("source %s: %.3f pJ over %d conversions (counted %.3f)" % (name, r, N_CONV, c))
    figure("e_vdda_pj", e[0] / N_CONV, "%.3f")
    figure("e_vref_pj", e[1] / N_CONV, "%.3f")
    figure("e_vcm_pj", e[2] / N_CONV, "%.3f")
    figure("eref_cu", e[1] / N_CONV / (CU_F * VREF ** 2) * 1e-12, "%.1f")
    figure("reset_events", len(leads), "%d")
    figure("reset_lead_ns", min(leads), "%.2f")
    figure("analog_uw", sum(e) / N_CONV, "%.3f")


if __name__ == "__main__":
    main_guard(main)

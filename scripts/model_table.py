#!/usr/bin/env python3
"""Prints the datasheet's table of the model's parameters and figures at each corner.

Usage: python3 scripts/model_table.py RUN-NAME build/signoff/bulrush/spec/model

Reads what the model bench printed at tt, ss_cold and ff_hot (CORNER/command.log: lines
"name = value  # source") and prints one Markdown row a parameter, with the source the bench
gives for it. A parameter missing at a corner, or a corner's log missing, stops the script.
"""
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
# (name in the log, words in the table)
ROWS = [
    ("unit_c_ff", "MiM unit (fF)"),
    ("c_sampled_pf", "sampled capacitance a side (pF)"),
    ("c_top_gnd_ff", "TOPP wiring to ground, array (fF)"),
    ("c_top_topn_ff", "TOPP to TOPN, array (fF)"),
    ("c_top_cmp_ff", "comparator input in reset (fF)"),
    ("c_top_switch_ff", "open sampling switch's output (fF)"),
    ("gain_tr_pct", "gain error, transistors' power run (%)"),
    ("fs_tr_v", "full scale +-VREF/(1+g) (V)"),
    ("ron_max_ohm", "sampling switch Ron, max over 0..1.2 V (ohm)"),
    ("t_on_ns", "SMP to 90 % of the boost (ns)"),
    ("cmp_t_int_ns", "comparator integration window T_int (ns)"),
    ("cmp_tau_reg_ps", "regeneration time constant (ps)"),
    ("cmp_gain_x", "gain to XP - XN, charge injection"),
    ("cmp_noise_pair_uv", "comparator noise: input pair (uV rms)"),
    ("cmp_noise_reset_uv", "comparator noise: reset kT/C of XP/XN and DP/DN (uV rms)"),
    ("cmp_noise_uv", "comparator noise, input-referred, estimate (uV rms)"),
    ("cmp_offset_sigma_mv", "comparator offset sigma, 30 instances (mV, untrimmed)"),
    ("e_vref_tr_pj", "VREF energy a conversion, transistors (pJ)"),
    ("e_vref_model_pj", "the same, model (pJ)"),
    ("energy_error_pct", "energy agreement (%)"),
    ("reset_lead_ns", "least early-reset lead (ns)"),
    ("sndr_db", "SNDR near Nyquist, worst of 20 draws (dB)"),
    ("inl_p95_lsb", "peak INL, 95th percentile of 1000 draws, 2.8 %*um (LSB)"),
    ("inl_p95_047_lsb", "the same at 0.47 %*um (LSB)"),
    ("emcs_saving_pct", "EMCS saving against plain MCS, all codes (%)"),
]


def read(path):
    if not os.path.isfile(path):
        sys.exit("model_table: missing %s" % path)
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)(?:\s+#\s*(.*))?$", open(path).read(), re.M):
        out[m.group(1)] = (m.group(2), (m.group(3) or "").strip())
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, base = sys.argv[1:]
    logs = {c: read(os.path.join(base, c, "command.log")) for c in CORNERS}
    print("| Parameter | tt | ss_cold | ff_hot | From |")
    print("|---|---|---|---|---|")
    for name, words in ROWS:
        vals = []
        for c in CORNERS:
            if name not in logs[c]:
                sys.exit("model_table: no %s at %s" % (name, c))
            vals.append(logs[c][name][0])
        src = re.sub(r"\s+at (tt|ss_cold|ff_hot)\b", "", logs["tt"][name][1]).replace("|", "/")
        src = re.sub(r"\s*\((values|chord)[^)]*\)", "", src).replace(",;", ";")
        print("| %s | %s | %s |" % (words, " | ".join(vals), src if src else "the model"))
    print()
    print("Model bench figures from `%s` (%s/*/command.log)." % (run, base))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Long records of the bulrush-adc model, too long for CI, from model bench runs already made.

Usage: python3 model/records.py RUN_DIR [RUN_DIR ...] [--out build/model_records]

RUN_DIR is a model bench's work folder at one corner (signoff's spec/model/<corner>/): its
command.log holds the parameters the bench printed ("name = value  # source") and cells.spice
the netlist it simulated. Nothing is simulated again: the array is read from that netlist with
the printed unit and switch capacitances, and the sampling switch, comparator noise and offset
are the printed figures. Per corner, under OUT/<corner>/:
  linearity.csv   code, nominal DNL and INL, and the 50th and 95th percentiles of |DNL| and
                  |INL| per code over the draws (1024-code, endpoint fit, 2.8 %*um)
  histograms.csv  peak |INL| and peak |DNL| of each draw (for their histograms)
  spectrum.csv    bin, frequency, power in dBFS of a 65536-point coherent record of the worst
                  of the SNDR draws (noise, mismatch, settling), and of the nominal array, each
                  tone 0.5 dB below its own draw's full scale (the top plates' load included)
  summary.json    the figures and the parameters they came from
"""
import argparse
import csv
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import numpy as np  # noqa: E402

import bulrush_model as bm  # noqa: E402
import model_bench as mb  # noqa: E402

DRAWS = 10000
SPECTRUM_N = 65536
SPECTRUM_BIN = 32603                    # odd and near fs/2, as the bench's 2039 of 4096
SPECTRUM_DRAWS = 20
SEED = 20261226


class RecordError(Exception):
    pass


def read_parameters(run_dir):
    path = os.path.join(run_dir, "command.log")
    if not os.path.isfile(path):
        raise RecordError("missing %s: give a model bench's work folder" % path)
    params = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^([A-Za-z_]\w*) = (\S+)", line)
            if m:
                try:
                    params[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RecordError("%s: unreadable line %r" % (path, line))
    need = ["unit_c_ff", "t_on_ns", "cmp_noise_uv", "cmp_offset_sigma_mv", "vref_v", "vcm_v", "temp_c",
            "sndr_db", "inl_p95_lsb", "c_top_cmp_ff", "c_top_switch_ff"]
    missing = [n for n in need if n not in params]
    if missing:
        raise RecordError("%s lacks %s" % (path, " ".join(missing)))
    return params


def corner_model(run_dir, params):
    netlist_path = os.path.join(run_dir, "cells.spice")
    if not os.path.isfile(netlist_path):
        raise RecordError("missing %s" % netlist_path)
    with open(netlist_path) as f:
        netlist = bm.ArrayNetlist.parse(f.read())
    sizes = netlist.unit_sizes()
    if len(sizes) != 1:
        raise RecordError("the bench printed one unit value; the netlist has sizes %s" % sizes)
    c_sw = {k: params["c_sw%d_ff" % k] * 1e-15 for k in range(1, 10) if "c_sw%d_ff" % k in params}
    if len(c_sw) != 9:
        raise RecordError("%s: switch capacitances of caps 1..9 missing" % run_dir)
    c_top = (params["c_top_cmp_ff"] + params["c_top_switch_ff"]) * 1e-15
    array = bm.Array(netlist, {sizes[0]: params["unit_c_ff"] * 1e-15}, c_sw, c_top=c_top)
    lev = np.array([0.2 * k for k in range(7)])
    names = ["ron_%02d_ohm" % round(v * 10) for v in lev]
    if any(n not in params for n in names):
        raise RecordError("%s: on-resistance table missing" % run_dir)
    ron = np.array([params[n] for n in names])
    return array, lev, ron


def write_csv(path, header, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def spectrum_db(codes):
    x = np.asarray(codes, float) - np.mean(codes)
    p = np.abs(np.fft.rfft(x)) ** 2
    p[1:(x.size + 1) // 2] *= 2
    full = 2 * (512.0 * x.size / 2) ** 2                 # a full-scale sine's bin power (one-sided)
    return 10 * np.log10(np.maximum(p, 1e-30) / full)


def record(run_dir, out_root):
    params = read_parameters(run_dir)
    corner = os.path.basename(os.path.normpath(run_dir))
    out = os.path.join(out_root, corner)
    os.makedirs(out, exist_ok=True)
    array, lev, ron = corner_model(run_dir, params)
    vref, vcm = params["vref_v"], params["vcm_v"]

    # linearity over many draws
    rng = np.random.default_rng(SEED)
    dnl_all, inl_all = [], []
    for _ in range(DRAWS // 250):
        dnl, inl = bm.inl_dnl(array.weights(array.draw(250, bm.A_MIM_REF, rng)))
        dnl_all.append(np.abs(dnl))
        inl_all.append(np.abs(inl))
    dnl_all, inl_all = np.concatenate(dnl_all), np.concatenate(inl_all)
    dnl0, inl0 = bm.inl_dnl(array.weights())
    rows = [[c + 1, "%.5f" % dnl0[0, c], "%.5f" % inl0[0, c]]
            + ["%.5f" % np.percentile(a[:, c], q) for a in (dnl_all, inl_all) for q in (50, 95)]
            for c in range(dnl0.shape[1])]
    write_csv(os.path.join(out, "linearity.csv"),
              ["code", "dnl_nominal", "inl_nominal", "dnl_abs_p50", "dnl_abs_p95", "inl_abs_p50", "inl_abs_p95"], rows)
    peak_inl, peak_dnl = inl_all.max(axis=1), dnl_all.max(axis=1)
    write_csv(os.path.join(out, "histograms.csv"), ["draw", "peak_inl_lsb", "peak_dnl_lsb"],
              [[i, "%.5f" % a, "%.5f" % b] for i, (a, b) in enumerate(zip(peak_inl, peak_dnl))])

    # a long spectrum: the worst of the draws, and the nominal array
    c_s = float(np.mean(array.sampled_c()))
    t_track = 2 * mb.TCLK - params["t_on_ns"] * 1e-9
    ktc = math.sqrt(bm.K_BOLTZMANN * (params["temp_c"] + 273.15) / c_s)
    sigma_n = params["cmp_noise_uv"] * 1e-6

    def sample(a):
        return mb.sampled_inputs(lev, ron, c_s, t_track, vref, vcm, a, n_fft=SPECTRUM_N, fin_bin=SPECTRUM_BIN)[0]

    worst, worst_codes = math.inf, None
    for _ in range(SPECTRUM_DRAWS):
        w = array.weights(array.draw(1, bm.A_MIM_REF, rng))[0]
        os_ = rng.standard_normal() * params["cmp_offset_sigma_mv"] * 1e-3 / vref
        codes, _, _ = mb.draw_record(w, os_, rng, sigma_n / vref, math.sqrt(2) * ktc / vref, sample)
        s = bm.sndr_db(codes, SPECTRUM_BIN)
        if s < worst:
            worst, worst_codes = s, codes
    w_nom = array.weights()[0]
    fs_nom = float(bm.full_scale(w_nom[None])[0][0])
    nominal = bm.convert(sample(10 ** (mb.AMPLITUDE_DBFS / 20) * fs_nom), w_nom)
    sw, sn = spectrum_db(worst_codes), spectrum_db(nominal)
    write_csv(os.path.join(out, "spectrum.csv"), ["bin", "freq_hz", "worst_dbfs", "nominal_dbfs"],
              [[k, "%.2f" % (k * mb.FS / SPECTRUM_N), "%.2f" % sw[k], "%.2f" % sn[k]] for k in range(sw.size)])
    summary = {
        "corner": corner, "run": os.path.abspath(run_dir), "draws": DRAWS,
        "inl_p95_lsb": float(np.percentile(peak_inl, 95)), "dnl_p95_lsb": float(np.percentile(peak_dnl, 95)),
        "inl_p95_bench_lsb": params["inl_p95_lsb"],
        "sndr_worst_db": worst, "sndr_nominal_db": bm.sndr_db(nominal, SPECTRUM_BIN),
        "sndr_bench_db": params["sndr_db"], "spectrum_points": SPECTRUM_N, "spectrum_bin": SPECTRUM_BIN,
        "parameters": params,
    }
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1, sort_keys=True)
    print("%s: INL p95 %.3f LSB, DNL p95 %.3f LSB over %d draws; SNDR worst %.2f dB (%d points, %d draws)"
          % (corner, summary["inl_p95_lsb"], summary["dnl_p95_lsb"], DRAWS, worst, SPECTRUM_N, SPECTRUM_DRAWS))


def main():
    """Records every run given; a bad or missing input ends with a message and exit code 1."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--out", default="build/model_records")
    a = ap.parse_args()
    try:
        for run in a.runs:
            record(run, a.out)
    except (RecordError, bm.ModelError) as e:
        sys.exit("records: error: %s" % e)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Makes the datasheet's plots (doc/ds_*.png) from a sign-off run's folders.

Usage: python3 scripts/datasheet_plots.py RUN-NAME RECORDS-DIR MODEL-RUN-DIR POWER-RUN-DIR

  RECORDS-DIR    `make model-records` output (build/model_records): <corner>/linearity.csv,
                 histograms.csv, spectrum.csv, summary.json
  MODEL-RUN-DIR  the model bench's work folder at tt (signoff's spec/model/tt): the array and
                 the parameters the bench printed, for the energy per code
  POWER-RUN-DIR  the power bench's folder at tt (spec/power/tt): power_vref.txt (VREF energy of
                 each of its eight conversions) and power_codes.txt (their codes)

Writes doc/ds_linearity.png (DNL and INL over the 1024 codes, model with the extracted array at
each corner: nominal array and the 95th percentile over the draws, 2.8 %*um), doc/ds_spectrum.png
(the worst draw's long spectrum near Nyquist at each corner) and doc/ds_energy.png (reference
energy per code, EMCS with the reset first and plain MCS on the extracted array at tt, with the
power bench's transistor points). Each plot names RUN-NAME. Simulates nothing.
"""
import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bulrush_model as bm  # noqa: E402
import records  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DOC = os.path.join(ROOT, "doc")


class PlotError(Exception):
    pass


def read_csv(path):
    if not os.path.isfile(path):
        raise PlotError("missing %s" % path)
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise PlotError("%s is empty" % path)
    return {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}


def read_pairs(path, ncols):
    if not os.path.isfile(path):
        raise PlotError("missing %s" % path)
    out = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != ncols:
                raise PlotError("%s: unparsed line %r" % (path, line))
            out.append([float(w) for w in words])
    return np.array(out)


def linearity(run, rec):
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        lin = read_csv(os.path.join(rec, corner, "linearity.csv"))
        summ = json.load(open(os.path.join(rec, corner, "summary.json")))
        ax[0].plot(lin["code"], lin["dnl_nominal"], lw=0.6, label="%s nominal" % corner)
        ax[1].plot(lin["code"], lin["inl_nominal"], lw=0.6, label="%s nominal" % corner)
        if corner == "tt":
            ax[0].plot(lin["code"], lin["dnl_abs_p95"], "k", lw=0.6, label="|DNL| p95, tt")
            ax[1].plot(lin["code"], lin["inl_abs_p95"], "k", lw=0.6,
                       label="|INL| p95, tt (%d draws)" % summ["draws"])
    ax[0].set_ylabel("DNL (LSB)")
    ax[1].set_ylabel("INL (LSB, endpoint)")
    ax[1].set_xlabel("code")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7, ncol=2)
    fig.suptitle("Model, extracted array, MiM 2.8 %%·um; %s" % run, fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "ds_linearity.png"), dpi=90)


def spectrum(run, rec):
    summ = {c: json.load(open(os.path.join(rec, c, "summary.json"))) for c in CORNERS}
    worst = min(CORNERS, key=lambda c: summ[c]["sndr_worst_db"])
    sp = read_csv(os.path.join(rec, worst, "spectrum.csv"))
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.plot(sp["freq_hz"] / 1e3, sp["worst_dbfs"], lw=0.4, color="tab:blue",
            label="%s (the worst corner), worst of 20 draws" % worst)
    ax.set_xlabel("frequency (kHz), fs = 1 MS/s")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-160, 5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.text(0.02, 0.93, "SNDR, worst of 20 draws: " + ", ".join(
        "%s %.1f dB" % (c, summ[c]["sndr_worst_db"]) for c in CORNERS),
        transform=ax.transAxes, fontsize=7, va="top", bbox={"fc": "white", "ec": "none"})
    n = int(summ[worst]["spectrum_points"])
    ax.set_title("Model: %d-point coherent spectrum near Nyquist, -0.5 dBFS, noise and "
                 "mismatch; %s" % (n, run), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "ds_spectrum.png"), dpi=90)


def energy(run, model_run, power_run):
    params = records.read_parameters(model_run)
    array, _, _ = records.corner_model(model_run, params)
    vref, vcm = params["vref_v"], params["vcm_v"]
    cu = params["unit_c_ff"] * 1e-15
    schur = array.schur()
    codes = np.arange(1024)
    scale = 1.0 / (cu * vref ** 2)
    e_emcs = np.array([bm.conversion_energy(schur, c, vref, vcm, "emcs") for c in codes]) * scale
    e_mcs = np.array([bm.conversion_energy(schur, c, vref, vcm, "mcs") for c in codes]) * scale
    tr = read_pairs(os.path.join(power_run, "power_vref.txt"), 2)
    conv = read_pairs(os.path.join(power_run, "power_codes.txt"), 3)
    total = read_pairs(os.path.join(power_run, "power_energy.txt"), 2)
    if tr.shape[0] != 8 or conv.shape[0] != 9:
        raise PlotError("power run: expected 8 conversion energies and 9 codes")
    if abs(tr[:, 1].sum() - total[1, 1]) > 1e-3 * abs(total[1, 1]):
        raise PlotError("power run: conversion energies sum to %.4f pJ, the total is %.4f pJ"
                        % (tr[:, 1].sum(), total[1, 1]))
    tr_codes = conv[1:, 2].astype(int)
    tr_cu = tr[:, 1] * 1e-12 * scale
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.plot(codes, e_mcs, lw=0.5, color="tab:gray",
            label="plain MCS, model (mean %.1f)" % e_mcs.mean())
    ax.plot(codes, e_emcs, lw=0.5, color="tab:blue",
            label="EMCS, reset first, model (mean %.1f)" % e_emcs.mean())
    ax.plot(tr_codes, tr_cu, "o", color="tab:red", ms=5,
            label="transistors, power bench (8 codes)")
    ax.set_xlabel("code")
    ax.set_ylabel("VREF energy (Cu·VREF²)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Reference energy per conversion, extracted array at tt (Cu = %.2f fF); %s"
                 % (params["unit_c_ff"], run), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "ds_energy.png"), dpi=90)
    print("energy: EMCS %.1f, MCS %.1f Cu*VREF^2 over all codes (saving %.2f %%); transistor "
          "points %s" % (e_emcs.mean(), e_mcs.mean(), 100 * (1 - e_emcs.mean() / e_mcs.mean()),
                         ", ".join("%d: %.1f" % p for p in zip(tr_codes, tr_cu))))


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    run, rec, model_run, power_run = sys.argv[1:]
    linearity(run, rec)
    spectrum(run, rec)
    energy(run, model_run, power_run)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, records.RecordError, bm.ModelError, OSError, ValueError, KeyError) as e:
        print("datasheet_plots: error: %s" % e, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The comparator's decision noise by a second method: decisions in a transient with seeded noise.

Usage: python3 model/noise_check.py RUN   (RUN: a model bench folder of one corner, e.g.
build/signoff/noise_ff_hot/spec/model/ff_hot, with its header.spice, cells.spice, command.log and
pair_noise0.txt; `make noise-check` makes it and runs this.)

The model bench estimates the noise of one decision from .noise of the input pair over the
integration window and the reset nodes' kT/C over their charge-injection gains (model_bench.py,
comparator_noise). Here the same sources act in one transient of the comparator, and the cell's
own dynamics decide what each is worth, with no window to choose:
  - each side of the input pair gets a drain-current noise source from S to its drain, white,
    one-sided density S_id = (S_in/2) gm_op gm_win (S_in, the pair's input-referred density at
    1/(2 T_int) from the bench's .noise run; the window's gm, as the bench refers it), a seeded
    Gaussian sample every DT_NOISE, linear between samples (variance S_id / (2 DT_NOISE)), on from
    100 ps before each CLK rise until the decision;
  - as the reset lets go (CLK's rise plus the bench's cmp_t_release_ns, 2 ps later), a charge
    +q on XP and -q on XN, q Gaussian with variance kT C_X / 2 (so V(XP) - V(XN) gets 2kT/C_X),
    and likewise on DP, DN with C_D: the reset kT/C.
The input alternates +V and -V from one cycle to the next, V the bench's cmp_noise_uv; with p+
and p- the fractions of OUTP = 1, sigma = 2 V / (Phi^-1(p+) - Phi^-1(p-)) (a static offset
cancels). The interval printed is the 95 % one from the binomial counts (delta method).
The latch's own noise during regeneration is in neither method. Fixed seed; one ngspice run.
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import numpy as np  # noqa: E402
from scipy.stats import norm  # noqa: E402

import bulrush_model as bm  # noqa: E402
import model_bench as mb  # noqa: E402

SEED = 20261226
N_CYCLES = 800               # 400 each sign
DT_NOISE = 4e-12             # noise sample interval: T_int is 0.13 ns or more
T_LEAD = 100e-12             # noise on from this long before each CLK rise
PORTS_OUT = ("XP", "XN", "DP", "DN", "S")


class CheckFail(Exception):
    pass


def figures(log_text):
    """The model bench's 'name = value  # source' lines."""
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)", log_text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def need(fig, name):
    if name not in fig or not math.isfinite(fig[name]):
        raise CheckFail("the model bench's log has no %s" % name)
    return fig[name]


def probe_cell(cells_text):
    """The comparator with XP XN DP DN S as ports (model_bench.probe_copy)."""
    try:
        return mb.probe_copy(cells_text, PORTS_OUT, "cmp_noisy")
    except mb.BenchFail as e:
        raise CheckFail(str(e))


def pwl_file(path, t, v):
    with open(path, "w") as f:
        for a, b in zip(t, v):
            f.write("%.6e %.6e\n" % (a, b))


def main():
    if len(sys.argv) != 2:
        raise CheckFail("usage: noise_check.py RUN (a model bench folder of one corner)")
    run = os.path.abspath(sys.argv[1])
    for name in ("header.spice", "cells.spice", "command.log", "pair_noise0.txt"):
        if not os.path.isfile(os.path.join(run, name)):
            raise CheckFail("%s has no %s: run the model bench there first" % (run, name))
    fig = figures(open(os.path.join(run, "command.log")).read())
    vdd, temp = need(fig, "vdd_v"), need(fig, "temp_c")
    t_int = need(fig, "cmp_t_int_ns") * 1e-9
    t_rel = need(fig, "cmp_t_release_ns") * 1e-9
    t_dec = need(fig, "cmp_t_dec_ns") * 1e-9
    gm_op, gm_win = need(fig, "pair_gm_us") * 1e-6, need(fig, "pair_gm_win_us") * 1e-6
    c_x, c_d = need(fig, "cmp_c_x_ff") * 1e-15, need(fig, "cmp_c_d_ff") * 1e-15
    sigma_1 = need(fig, "cmp_noise_uv") * 1e-6
    s_white = (need(fig, "cmp_noise_density_nv") * 1e-9) ** 2          # both sides, at 1/(2 T_int)
    kt = bm.K_BOLTZMANN * (temp + 273.15)
    s_id = 0.5 * s_white * gm_op * gm_win                               # one side's drain current, A^2/Hz
    half = math.ceil((t_dec + 0.5e-9) / 0.5e-9) * 0.5e-9                # CLK high this long, low as long
    period = 2 * half
    t0 = 5e-9                                                           # first CLK rise (50 %)
    rng = np.random.default_rng(SEED)
    work = os.path.join(run, "noise_check")
    os.makedirs(work, exist_ok=True)

    # drain-current noise, on in each cycle's window only
    tn, vp, vn = [0.0], [0.0], [0.0]
    n_win = int(round((T_LEAD + t_dec + 0.2e-9) / DT_NOISE))
    sd = math.sqrt(s_id / (2 * DT_NOISE))
    for k in range(N_CYCLES):
        start = t0 + k * period - T_LEAD
        tt = start + DT_NOISE * np.arange(n_win + 1)
        a, b = sd * rng.standard_normal(n_win + 1), sd * rng.standard_normal(n_win + 1)
        a[0] = a[-1] = b[0] = b[-1] = 0.0
        tn += list(tt)
        vp += list(a)
        vn += list(b)
    pwl_file(os.path.join(work, "inoise_p.txt"), tn, vp)
    pwl_file(os.path.join(work, "inoise_n.txt"), tn, vn)
    # reset charges: +q on the P node, -q on the N node, 10 ps from 2 ps after the release
    tq, qx, qd = [0.0], [0.0], [0.0]
    for k in range(N_CYCLES):
        ts = t0 + k * period + t_rel + 2e-12
        ix = rng.standard_normal() * math.sqrt(kt * c_x / 2) / 10e-12
        idd = rng.standard_normal() * math.sqrt(kt * c_d / 2) / 10e-12
        tq += [ts, ts + 1e-12, ts + 10e-12, ts + 11e-12]
        qx += [0.0, ix, ix, 0.0]
        qd += [0.0, idd, idd, 0.0]
    pwl_file(os.path.join(work, "qx.txt"), tq, qx)
    pwl_file(os.path.join(work, "qd.txt"), tq, qd)
    # input: +V on even cycles, -V on odd ones, changed in the middle of reset
    v = sigma_1
    ti, vi = [0.0], [v]
    for k in range(1, N_CYCLES):
        tc = t0 + k * period - half / 2
        ti += [tc, tc + 0.1e-9]
        vi += [vi[-1], v if k % 2 == 0 else -v]
    pwl_file(os.path.join(work, "vin.txt"), ti, vi)
    t_stop = t0 + N_CYCLES * period

    deck = """bulrush-adc: the comparator's decisions with seeded noise sources (model/noise_check.py)
.include {run}/header.spice
.include {run}/cells.spice
{cell}
Vdd vdd 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} {tck:.6e} 0.1n 0.1n {thigh:.6e} {period:.6e})
avin %v([vd]) src_vin
Bip inp 0 V = {{vcm}} + v(vd)/2
Bin inn 0 V = {{vcm}} - v(vd)/2
X1 inp inn clk outp outn rdy vdd 0 xp xn dp dn s cmp_noisy
CLP outp 0 5f
CLN outn 0 5f
ainp %v([np]) src_np
ainn %v([nn]) src_nn
Gnp s dp np 0 1
Gnn s dn nn 0 1
aqx %v([qx]) src_qx
aqd %v([qd]) src_qd
Gqxp 0 xp qx 0 1
Gqxn xn 0 qx 0 1
Gqdp 0 dp qd 0 1
Gqdn dn 0 qd 0 1
.model src_vin filesource (file="vin.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model src_np filesource (file="inoise_p.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model src_nn filesource (file="inoise_n.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model src_qx filesource (file="qx.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model src_qd filesource (file="qd.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.options reltol=1e-4
.control
set num_threads=1
save v(outp)
tran 2p {tstop:.6e} 0 {dt:.6e}
wrdata outp.txt v(outp)
.endc
.end
""".format(run=run, cell=probe_cell(open(os.path.join(run, "cells.spice")).read()), tck=t0 - 0.05e-9,
           thigh=half - 0.1e-9, period=period, tstop=t_stop, dt=DT_NOISE)
    with open(os.path.join(work, "trnoise.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=work)
    proc = subprocess.run(["ngspice", "-b", "trnoise.sp"], cwd=work, env=env, capture_output=True, text=True)
    with open(os.path.join(work, "trnoise.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*(Error|ERROR|Fatal)|aborted|Timestep too small", proc.stdout + proc.stderr, re.M):
        raise CheckFail("ngspice failed; see %s/trnoise.log" % work)
    data = np.loadtxt(os.path.join(work, "outp.txt"))
    t_read = t0 + np.arange(N_CYCLES) * period + half - 0.3e-9
    out = np.interp(t_read, data[:, 0], data[:, 1]) > vdd / 2
    mid = np.interp(t_read, data[:, 0], data[:, 1])
    if np.any(np.abs(mid - vdd / 2) < 0.3 * vdd):
        raise CheckFail("a decision is not settled at its read time")
    pos, neg = out[0::2], out[1::2]
    p_pos, p_neg = pos.mean(), neg.mean()
    if not (0 < p_pos < 1 and 0 < p_neg < 1):
        raise CheckFail("fractions of OUTP = 1: %.3f at +V, %.3f at -V: the input is too far from the noise to read it"
                        % (p_pos, p_neg))
    z = norm.ppf(p_pos) - norm.ppf(p_neg)
    sigma_2 = 2 * v / z
    # 95 % interval: the variance of Phi^-1(p) is p(1-p)/(n phi(z)^2)
    var_z = sum(p * (1 - p) / (len(x) * norm.pdf(norm.ppf(p)) ** 2) for p, x in ((p_pos, pos), (p_neg, neg)))
    lo, hi = 2 * v / (z + 1.96 * math.sqrt(var_z)), 2 * v / max(z - 1.96 * math.sqrt(var_z), 1e-9)
    print("corner %s: %d decisions at +-%.1f uV, OUTP = 1 in %.3f and %.3f of them"
          % (os.path.basename(run), N_CYCLES, v * 1e6, p_pos, p_neg))
    print("noise_transient_uv = %.1f  # the second method, 95 %% interval %.0f to %.0f uV" % (sigma_2 * 1e6, lo * 1e6, hi * 1e6))
    print("noise_model_uv = %.1f  # the model bench's estimate (cmp_noise_uv)" % (sigma_1 * 1e6))
    print("noise_ratio = %.3f" % (sigma_2 / sigma_1))
    print("offset_uv = %.2f  # static offset from the same counts" % (-v * (norm.ppf(p_pos) + norm.ppf(p_neg)) / z * 1e6))


if __name__ == "__main__":
    try:
        main()
    except CheckFail as e:
        print("noise check: error: %s" % e, file=sys.stderr)
        sys.exit(1)

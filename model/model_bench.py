#!/usr/bin/env python3
"""Command bench `model` of bulrush-adc: block runs at one corner, then the error model.

signoff runs this once per corner from the project root (or a patched copy's), with
SIGNOFF_HEADER (models, corner, .temp, vdd/vref/vcm, seed), SIGNOFF_NETLIST (the four cells,
the array extracted with its C lines), SIGNOFF_DIR (work folder), SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_VREF, SIGNOFF_VCM. Every run below includes that header and netlist:

  power    the whole converter on tests/cases/power_codes.sp, benches/power.sp's own text with
           its cell includes replaced by the header and netlist (the expensive run, started
           first, in the background): VREF energy over conversions 1..8 and the codes;
  unit     one cap_mim_m3_1 unit of the array's size at the corner (benches/model_unit.sp);
  dacsw    the switch capacitance of each bottom plate (benches/model_dacsw.sp);
  ron      the sampling switch's on-resistance over the input range (benches/model_ron.sp);
  ctop     the top plates' own load: comparator input in reset, open switch (benches/model_ctop.sp);
  cmp      the comparator's integration phase to the onset of regeneration (benches/model_cmp.sp);
  cnode    its reset nodes' capacitance in reset, XP/XN and DP/DN, for their kT/C (benches/model_cnode.sp);
  inject   the gain from the input to each reset node pair, by charge injection (benches/model_inject.sp);
  noise    .noise of the input pair at that bias (benches/model_noise.sp);
  offset   the comparator's offset, 30 instances with the kit's mismatch on (benches/model_offset.sp).

Then the model (model/bulrush_model.py) prints energy_error_pct, sndr_db, inl_p95_lsb and
emcs_saving_pct, the model's gain against the transistors' on the power run's codes
(gain_diff_pct), and every parameter with the run it came from. Any failed run, missing
measure or unreadable file ends the bench with a message and exit code 1, and so does a
comparator noise figure outside 0.8 to 1.5 of its hand estimate or a failed 4kTR check.

By hand: signoff sim signoff/bulrush.toml model --corner tt --out build/signoff/NAME, or
python3 model/model_bench.py from the project root with those variables set (a run folder's
header.spice and cells.spice serve).
"""
import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import numpy as np  # noqa: E402
from scipy.integrate import trapezoid  # noqa: E402

import bulrush_model as bm  # noqa: E402
from benchio import BenchError, check_conversions, read_params, read_table  # noqa: E402
import power_post  # noqa: E402

TCLK = 1.0 / 12e6
FS = 1e6
N_FFT = 4096
FIN_BIN = 2039
AMPLITUDE_DBFS = -0.5
SNDR_DRAWS = 20
INL_DRAWS = 1000
SEED_SNDR = 20261224
SEED_INL = 20261225
R_SOURCE = 100.0             # the bench's resistor in front of each input
RON_LOAD_F = 1e-12           # the on-resistance run's load, small so a weak switch settles
RON_TEST_A = 10e-6
RON_DT = 78e-9               # from the test current's start (80 ns into tracking) to the read
N_POWER_CONV = 8
GAMMA = 2.0 / 3.0
DACSW_TW_NS = 62             # window per cap in the charge run
DACSW_LOAD_F = 20e-15        # each plate's fixed load there: small beside the switch's own charge
OFFSET_INSTANCES = 30       # as the comparator's own offset row: six bound sigma only to 0.6..2.4x
OFFSET_DECKS = 5             # of six instances each: seeds 1..5 at signoff's seed 1
OFFSET_RANGE_MV = 120.0      # bisection over +-60 mV: 8 sigma of the 7.5 mV that 30 instances gave at tt
OFFSET_STEPS = 10            # to 117 uV
CTOP_LEVELS = 7              # top-plate levels 0, 0.2, ..., 1.2 V at VCM 0.6 V
CTOP_TW_NS = 20              # window a level
INJECT_RANGE_MV = 5.0       # the charge-injection bisection: +-5 mV ...
INJECT_STEPS = 14            # ... to 0.6 uV
NOISE_RATIO = (0.8, 1.5)     # the pair's .noise figure against its hand estimate: outside, the run is wrong
RCHECK_OHM = 5e3             # the noise deck's 10 k || 10 k divider
RCHECK_TOL = 0.02
_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                     r"is not a valid .* line|^Too (few|many) parameters|cannot open", re.M)


class BenchFail(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise BenchFail("missing %s" % path)
    with open(path, errors="replace") as f:
        return f.read()


def need_env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchFail("%s is not set: run through signoff (a command bench) or set it by hand" % name)
    return v


def env_float(name):
    try:
        return float(need_env(name))
    except ValueError:
        raise BenchFail("%s = %r is not a number" % (name, os.environ.get(name)))


class Runner:
    """Writes decks from the templates in benches/ and runs ngspice in the work folder."""

    def __init__(self, root, work, header, netlist):
        self.root, self.work, self.header, self.netlist = root, work, header, netlist
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    "set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '%s' )\n" % root)
        self.env = dict(os.environ, SPICE_USERINIT_DIR=work)

    def deck(self, template, subs):
        path = os.path.join(self.root, "benches", template)
        if not os.path.isfile(path):
            raise BenchFail("missing deck template %s" % path)
        text = read_text(path)
        subs = dict(subs, HEADER=self.header, NETLIST=self.netlist)
        for k, v in subs.items():
            text = text.replace("@%s@" % k, str(v))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise BenchFail("%s: no value for %s" % (template, " ".join(sorted(set(left)))))
        return text

    def start(self, name, text):
        sp = os.path.join(self.work, name + ".sp")
        with open(sp, "w") as f:
            f.write(text)
        log = open(os.path.join(self.work, name + ".log"), "w")
        proc = subprocess.Popen(["ngspice", "-b", sp], cwd=self.work, env=self.env,
                                stdout=log, stderr=subprocess.STDOUT)
        return proc, log

    def finish(self, name, proc, log):
        rc = proc.wait()
        log.close()
        text = read_text(os.path.join(self.work, name + ".log"))
        # a failed measure is no broken run: each deck clears its measures to a value that the
        # bench rejects or reads as "not found", and checks it
        bad = [m.group(0).strip() for m in _ERRORS.finditer(text)
               if not re.match(r"\s*Error: measure\b", text[text.rfind("\n", 0, m.start()) + 1:])]
        if rc != 0 or bad:
            raise BenchFail("ngspice run %s failed (exit %d%s); see %s/%s.log"
                            % (name, rc, ": " + "; ".join(bad[:3]) if bad else "", self.work, name))
        return text

    def run(self, name, text):
        return self.finish(name, *self.start(name, text))


def echoed(text, key, ncols, run, rows=None):
    """Rows of numbers from the deck's 'key = a b c' lines."""
    out = []
    for line in text.split("\n"):
        m = re.match(r"^\s*%s\s*=\s*(.*)$" % re.escape(key), line)
        if not m:
            continue
        words = m.group(1).split()
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise BenchFail("run %s: unreadable %s line: %r" % (run, key, line))
        if len(vals) != ncols or not all(math.isfinite(v) for v in vals):
            raise BenchFail("run %s: %s line needs %d finite numbers: %r" % (run, key, ncols, line))
        out.append(vals)
    if not out or (rows is not None and len(out) != rows):
        raise BenchFail("run %s: %d '%s' lines, expected %s" % (run, len(out), key, rows or "some"))
    return out


# ------------------------------------------------------------------ the power transient
def power_deck(root, header, netlist, top):
    """benches/power.sp with its cell includes replaced by the corner's header and netlist."""
    path = os.path.join(root, "benches", "power.sp")
    lines = read_text(path).split("\n")
    cells = [i for i, s in enumerate(lines) if re.match(r"^\.include cir/bulrush_(bootstrap|array|dacsw|comparator)\.sp\s*$", s)]
    tops = [i for i, s in enumerate(lines) if re.match(r"^\.include cir/bulrush_adc\.sp\s*$", s)]
    if len(cells) != 4 or len(tops) != 1:
        raise BenchFail("benches/power.sp no longer includes the four cells and the top as expected")
    lines[tops[0]] = ".include %s" % top
    lines = [s for i, s in enumerate(lines) if i not in cells]
    lines.insert(1, ".include %s\n.include %s" % (header, netlist))

    def statement(start_re):
        found = [i for i, s in enumerate(lines) if re.match(start_re, s)]
        if len(found) != 1:
            raise BenchFail("benches/power.sp: expected one line matching %r" % start_re)
        i = found[0]
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        return i, j

    statement(r"^save ")
    statement(r"^wrdata power_plates")   # the P plates, for the early-reset order (reset_lead_ns)
    return "\n".join(lines)


def top_copy(root, work):
    """cir/bulrush_adc.sp with $ROOT set (signoff sets it only in plain decks)."""
    so = os.path.join(root, "build", "cosim", "bulrush_cosim.so")
    if not os.path.isfile(so):
        raise BenchFail("missing %s: run make cosim" % so)
    text = read_text(os.path.join(root, "cir", "bulrush_adc.sp")).replace("$ROOT", root)
    path = os.path.join(work, "bulrush_adc.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def power_result(work):
    try:
        rows = read_table(os.path.join(work, "power_energy.txt"), 2, rows=3)
        codes = check_conversions(read_table(os.path.join(work, "power_codes.txt"), 3), N_POWER_CONV + 1, 13.5)
    except BenchError as e:
        raise BenchFail("power run: %s" % e)
    if [int(r[0]) for r in rows] != [1, 2, 3]:
        raise BenchFail("power run: energy table must list sources 1, 2, 3")
    try:
        leads = power_post.reset_leads(codes, read_table(os.path.join(work, "power_plates.txt"), 11))
    except BenchError as e:
        raise BenchFail("power run: %s" % e)
    return rows[1][1] * 1e-12 / N_POWER_CONV, codes[1:], leads


# ------------------------------------------------------------------ block runs
def unit_values(runner, sizes):
    out = {}
    for n, (w, l) in enumerate(sizes):
        text = runner.run("unit%d" % n, runner.deck("model_unit.sp", {"W": w, "L": l}))
        out[(w, l)] = echoed(text, "unit_c_ff", 1, "unit", rows=1)[0][0] * 1e-15
        if out[(w, l)] <= 0:
            raise BenchFail("unit run: capacitance %g" % out[(w, l)])
    return out


def switch_caps(runner, vref, vcm):
    """C_sw of each cap k = 1..9 (cap 0 never moves in a conversion)."""
    caps = list(range(9, 0, -1))
    loads, drives = [], []
    cl = DACSW_LOAD_F
    for k in bm.CAPS:
        loads.append("CLP%d BP%d 0 %.6g\nCLN%d BN%d 0 %.6g" % (k, k, cl, k, k, cl))
    tw = DACSW_TW_NS
    for k in bm.CAPS:
        if k in caps:
            t0 = (10 - k) * tw
            dp = "pwl(0 0 %dn 0 %dn {vdd} %dn {vdd} %dn 0)" % (t0 + 2, t0 + 3, t0 + 17, t0 + 18)
            dn = "pwl(0 0 %dn 0 %dn {vdd} %dn {vdd} %dn 0)" % (t0 + 32, t0 + 33, t0 + 47, t0 + 48)
        else:
            dp = dn = "0"
        drives.append("VDP%d DP%d 0 %s\nVDN%d DN%d 0 %s" % (k, k, dp, k, k, dn))
    nwin = 10
    text = runner.run("dacsw", runner.deck("model_dacsw.sp", {
        "LOADS": "\n".join(loads), "DRIVES": "\n".join(drives), "TW_NS": tw,
        "TSTOP_NS": nwin * tw, "NWIN": nwin}))
    q = {int(w): qq * 1e-15 for w, qq in echoed(text, "qwin", 2, "dacsw", rows=nwin)}
    if sorted(q) != list(range(nwin)) or any(abs(v) > 1e-9 for v in q.values()):
        raise BenchFail("dacsw run: a window's charge was not measured: %s" % q)
    base = q[0]
    c_sw = {}
    for k in caps:
        q_sw = q[10 - k] - base - 2 * cl * (vref - vcm)      # two plates, one VREF visit each
        c_sw[k] = q_sw / 2 / (vref - vcm)
    return c_sw, base


def ron_from_step(dv, i, dt, c):
    """R with dv = i R (1 - exp(-dt/(R c))): the test current's rise on the load after dt."""
    limit = i * dt / c                                  # an open switch: the load alone
    if not 0 < dv < limit:
        raise BenchFail("ron run: test step %.4g V outside (0, %.4g V)" % (dv, limit))
    if dv > 0.999 * limit:
        return math.inf                                 # did not settle: see sampling_switch
    lo, hi = dv / i, dv / i * 1e6
    for _ in range(200):
        r = math.sqrt(lo * hi)
        if i * r * (1 - math.exp(-dt / (r * c))) < dv:
            lo = r
        else:
            hi = r
    return math.sqrt(lo * hi)


def sampling_switch(runner):
    text = runner.run("ron", runner.deck("model_ron.sp", {"CL_PF": RON_LOAD_F * 1e12, "I_UA": RON_TEST_A * 1e6}))
    rows = echoed(text, "ron", 4, "ron", rows=7)
    lev = np.array([r[0] for r in rows])
    ron = np.array([ron_from_step(r[1], RON_TEST_A, RON_DT, RON_LOAD_F) for r in rows])
    ton = np.array([r[2] for r in rows])                # negative: the boost never reached 90 %
    if not np.any(ton > 0):
        raise BenchFail("ron run: the boost reached 90 %% of its value at no input level")
    return lev, ron, ton * 1e-9, np.array([r[3] for r in rows])


def bound_open(ron, c_s, t_track):
    """An on-resistance too large for the run to resolve is taken at the run's bound, the least
    it can be (so the model's SNDR is then at most what it prints), and only where that bound
    already leaves the sample unsettled (tau > t_track); anywhere else the run fails."""
    r_bound = RON_DT / RON_LOAD_F
    out = np.where(np.isfinite(ron), ron, r_bound)
    if not np.all(np.isfinite(ron)) and (r_bound + R_SOURCE) * c_s < t_track:
        raise BenchFail("ron run: an on-resistance above %.0f ohm, too large to read and too small to "
                        "rule out settling" % r_bound)
    return out


def top_load(runner, vcm):
    """The load a top plate carries besides the array, from the charge run (model_ctop.sp):
    C = dQ/dV, the least-squares slope of Q(V) over the plates' range, for the comparator's
    input in reset (both sides, averaged) and the open sampling switch's output."""
    n, tw = CTOP_LEVELS, CTOP_TW_NS
    lev = [-vcm + 2 * vcm * k / (n - 1) for k in range(n)]
    pwl = ["0 %.6g" % lev[0]]
    for k in range(1, n):
        t0 = k * tw - 1
        pwl.append("%dn %.6g %dn %.6g" % (t0, lev[k - 1], t0 + 1, lev[k]))
    text = runner.run("ctop", runner.deck("model_ctop.sp", {
        "PWL": " ".join(pwl), "NLEV": n, "TW_NS": tw, "TSTOP_NS": n * tw}))
    rows = np.array(echoed(text, "ctop", 5, "ctop", rows=n - 1))
    if np.any(np.abs(rows[:, 2:]) > 100) or not np.allclose(rows[:, 1] - rows[:, 0], lev[1] - lev[0], atol=1e-3):
        raise BenchFail("ctop run: a window's charge or level was not measured: %s" % rows.tolist())
    d = np.array(lev)
    q = np.vstack([np.zeros(3), np.cumsum(rows[:, 2:], axis=0)]) * 1e-15      # Q_P, Q_N, Q_sw (C)
    q[:, 1] = -q[:, 1]                                                         # INN moves the other way
    slope = [float(np.polyfit(d, q[:, i], 1)[0]) for i in range(3)]
    chord = np.diff(q, axis=0) / np.diff(d)[:, None]
    if min(slope) <= 0:
        raise BenchFail("ctop run: a load reads %s F" % slope)
    return 0.5 * (slope[0] + slope[1]), slope[2], d + vcm, chord


def comparator_devices(netlist_text):
    """ngspice's names of the tail's devices (between S and VDD, gate neither input) and of the
    input pair's (gate on INP, on INN) inside bulrush_comparator, for their currents and gm in
    the transient: a list a side, one name a finger where the drawn cell's extraction splits a
    device into its fingers."""
    _, lines = bm.subckt_lines(netlist_text, "bulrush_comparator")
    # net names compared in upper case: Magic's extraction writes the labels' lower case
    devs = [[w[0]] + [x.upper() for x in w[1:5]] + w[5:] for w in lines if w[0][0].upper() == "X" and len(w) > 5]
    tail = [w for w in devs if {w[1], w[3]} == {"S", "VDD"} and w[2] not in ("INP", "INN")]
    pair = pair_lines(lines)
    pairp = [w for w in pair if w[2].upper() == "INP"]
    pairn = [w for w in pair if w[2].upper() == "INN"]
    if not tail or not pairp or len(pairp) != len(pairn):
        raise BenchFail("bulrush_comparator: expected tail devices between S and VDD and as many devices with their"
                        " gate on INP as on INN; found %d, %d, %d" % (len(tail), len(pairp), len(pairn)))
    return [["%s.m%s" % (w[0].lower(), w[5]) for w in side] for side in (tail, pairp, pairn)]


def pair_lines(lines):
    """The input pair's device lines (gate on INP or INN, drain not tied to source: no dummy) of
    bulrush_comparator's element lines; one a finger where the extraction splits the pair."""
    return [w for w in lines if w[0][0].upper() == "X" and len(w) > 5 and w[2].upper() in ("INP", "INN")
            and w[1].upper() != w[3].upper()]


PROBED = ("XP", "XN", "DP", "DN")


def probe_copy(netlist_text, nets=PROBED, name="bulrush_comparator_probe"):
    """bulrush_comparator as subcircuit `name`, its inner nets `nets` (default the reset nodes
    XP XN DP DN) as ports after its own."""
    ports, lines = bm.subckt_lines(netlist_text, "bulrush_comparator")
    inner = {w.upper() for words in lines for w in words[1:] if "=" not in w}    # Magic labels in lower case
    if not set(nets) <= inner or set(nets) & {p.upper() for p in ports}:
        raise BenchFail("bulrush_comparator: no internal nets %s to probe" % " ".join(sorted(set(nets) - inner) or nets))
    return "\n".join([".subckt %s %s %s" % (name, " ".join(ports), " ".join(nets))]
                     + [" ".join(words) for words in lines] + [".ends %s" % name])


def node_caps(runner, netlist_text):
    """C of the reset node pairs XP/XN and DP/DN in reset, each to the differential mode
    (model_cnode.sp, one AC run a pair): {"x": (C, |C_P - C_N|), "d": (...)}."""
    probe = probe_copy(netlist_text)
    runs = {k: runner.start("cnode_" + k, runner.deck("model_cnode.sp", {
        "PROBE": probe, "NODE": k, "ACX": 1 if k == "x" else 0, "ACD": 1 if k == "d" else 0})) for k in "xd"}
    out = {}
    for k, run in runs.items():
        cp, cn = echoed(runner.finish("cnode_" + k, *run), "cnode", 2, "cnode_" + k, rows=1)[0]
        if not (0.5 < cp < 500 and 0.5 < cn < 500):
            raise BenchFail("cnode run %s: C %.3g, %.3g fF" % (k, cp, cn))
        out[k] = (0.5 * (cp + cn) * 1e-15, abs(cp - cn) * 1e-15)
    return out


def regeneration_onset(t, xd, vin):
    """Onset of regeneration in a comparator transient: t (uniform), xd = V(XP) - V(XN) for an
    input vin. The regeneration's time constant tau is fitted (ln|xd| against t) where |xd| is
    10 to 1000 times |vin|; the onset is the earliest time from which, up to that range, xd has
    the sign of the decision (its largest excursion) and its local time constant xd/(dxd/dt)
    stays within twice tau. Returns (onset, tau)."""
    t, xd = np.asarray(t, float), np.asarray(xd, float) * np.sign(vin)
    sgn = np.sign(xd[np.argmax(np.abs(xd))])
    a = sgn * xd / abs(vin)
    big = np.nonzero(a >= 1000)[0]
    if sgn == 0 or not big.size:
        raise BenchFail("cmp run: V(XP) - V(XN) never reaches 1000 times the input")
    i_hi = big[0]
    lo = np.nonzero(a[:i_hi] < 10)[0]
    if not lo.size or i_hi - lo[-1] < 5:
        raise BenchFail("cmp run: too few points where V(XP) - V(XN) grows from 10 to 1000 times the input")
    i_lo = lo[-1] + 1
    tau = 1.0 / np.polyfit(t[i_lo:i_hi], np.log(a[i_lo:i_hi]), 1)[0]
    if not 0 < tau < 1e-8:
        raise BenchFail("cmp run: regeneration time constant %.3g s" % tau)
    slope = np.gradient(a, t)
    ok = (a > 0) & (slope > 0) & (a <= 2 * tau * slope)
    k = i_lo
    while k > 0 and ok[k - 1]:
        k -= 1
    return float(t[k]), float(tau)


def inject_gain(runner, netlist_text, nodes, c_pair, toff, vdd):
    """Start the charge-injection run for a reset node pair ("x": XP/XN, "d": DP/DN): +q and -q
    of 1 mV each on C placed as the reset lets go, and the input that cancels it bisected."""
    q = 1e-3 * c_pair
    t0 = toff + 2e-12
    subs = {"PROBE": probe_copy(netlist_text), "NP": nodes[0], "NN": nodes[1], "RANGE_MV": INJECT_RANGE_MV,
            "STEPS": INJECT_STEPS, "VDD": vdd, "I": "%.6e" % (q / 10e-12),
            "T0": "%.6e" % t0, "T1": "%.6e" % (t0 + 1e-12), "T2": "%.6e" % (t0 + 10e-12), "T3": "%.6e" % (t0 + 11e-12)}
    return runner.start("inject_" + nodes[0], runner.deck("model_inject.sp", subs)), q


def comparator_pair(netlist_text):
    """The input pair's device lines (gate on INP or INN) of bulrush_comparator."""
    _, lines = bm.subckt_lines(netlist_text, "bulrush_comparator")
    pair = pair_lines(lines)
    if not pair or len(pair) % 2:
        raise BenchFail("bulrush_comparator: expected as many devices with their gate on INP as on INN, found %d" % len(pair))
    out = []
    for w in pair:
        d, g, s, b, model = w[1:6]
        if b.upper() == s.upper():
            bulk = "s"
        elif b.upper() == "VDD":
            bulk = "vdd"
        else:
            raise BenchFail("bulrush_comparator: pair device %s has its bulk on %s" % (w[0], b))
        out.append((model, " ".join(x for x in w[6:] if "=" in x), bulk))
    return {dev: out.count(dev) for dev in out}          # a matched pair is one run, counted twice


def comparator_noise(runner, netlist_text, vdd, temp_c, flo):
    """Input-referred noise of one decision: the pair's channel noise over the integration window
    (.noise, an estimate) and the reset nodes' kT/C, each pair over its gain from the input.

      sigma_pair^2  = integral of 2 S_device(f) sinc^2(f T_int) df x gm_op/gm_win
                      (hand: 4 gamma kT/(gm_win T_int))
      sigma_reset^2 = 2 kT/C_X / A_X^2 + 2 kT/C_D / A_D^2     (C to the differential mode)
      sigma^2       = sigma_pair^2 + sigma_reset^2
    T_int runs from the tail's turn-on to the onset of regeneration (regeneration_onset).
    S_device is the .noise density of one pair device at the window's mean bias, where its gm is
    gm_op; the window's charge gain is G = gm_win T_int (the transient's integral of gm), so
    the density is referred to the input through gm_win (for the thermal part, S ~ 1/gm).
    A_X, A_D: the gain from the input to XP - XN and to DP - DN, each found as the input that
    cancels a charge placed on that pair as the reset lets go (model_inject.sp); a gain under 1
    to the regenerating nodes XP, XN means a misread run, and the bench fails."""
    tail, pairp, pairn = comparator_devices(netlist_text)
    saves = " ".join(["@m.x1.%s[id]" % d for d in tail] + ["@m.x1.%s[gm]" % d for d in pairp + pairn])
    text = runner.run("cmp", runner.deck("model_cmp.sp", {
        "VDD": vdd, "SAVES": saves, "TAIL": " + ".join("@m.x1.%s[id]" % d for d in tail),
        "PAIRP": " + ".join("@m.x1.%s[gm]" % d for d in pairp), "PAIRN": " + ".join("@m.x1.%s[gm]" % d for d in pairn)}))
    t_on, t_dec_ns, dec, t_lag_ns, t_off = echoed(text, "cmp", 5, "cmp", rows=1)[0]
    if not (0 < t_dec_ns < 40) or dec < 0.5 * vdd or not (0 <= t_lag_ns < 2) or not (20e-9 < t_off < 27e-9):
        raise BenchFail("cmp run: RDY %.3g ns, decision %.3g V (0.5 mV input), tail's turn-on %.3g ns after CLK,"
                        " reset released at %.4g ns" % (t_dec_ns, dec, t_lag_ns, t_off * 1e9))
    caps = node_caps(runner, netlist_text)
    inj = {k: inject_gain(runner, netlist_text, n, caps[k][0], t_off, vdd) for k, n in (("x", ("xp", "xn")), ("d", ("dp", "dn")))}
    try:
        wave = np.array(read_table(os.path.join(runner.work, "cmp_wave.txt"), 12))
    except BenchError as e:
        raise BenchFail("cmp run: %s" % e)
    tw, xd, gmp, gmn, vsw, daw = wave[:, 0], wave[:, 1], wave[:, 3], wave[:, 5], wave[:, 7], wave[:, 9]
    t_reg, tau_reg = regeneration_onset(tw, xd, 0.5e-3)
    win = (tw >= t_on) & (tw <= t_reg)
    if t_reg <= t_on or win.sum() < 5:
        raise BenchFail("cmp run: the onset of regeneration (%.4g ns) is not after the tail's turn-on (%.4g ns)"
                        % (t_reg * 1e9, t_on * 1e9))
    t_int = t_reg - t_on
    vs = float(trapezoid(vsw[win], tw[win]) / (tw[win][-1] - tw[win][0]))
    vd = float(trapezoid(daw[win], tw[win]) / (tw[win][-1] - tw[win][0]))
    n_side = len(pairp)                      # fingers a side: the drawn cell's extraction splits the pair
    gm_win = float(trapezoid(0.5 * (gmp[win] + gmn[win]), tw[win]) / (tw[win][-1] - tw[win][0]))
    gains = {}
    for k, (run, q) in inj.items():
        vc, nok = echoed(runner.finish("inject_" + ("xp" if k == "x" else "dp"), *run), "inject", 2, "inject_" + k, rows=1)[0]
        if nok != INJECT_STEPS or abs(vc) >= 0.99 * INJECT_RANGE_MV * 1e-3 or vc == 0:
            raise BenchFail("inject run %s: cancelling input %.4g mV (%d of %d steps decided)" % (k, vc * 1e3, nok, INJECT_STEPS))
        gains[k] = 2 * q / caps[k][0] / abs(vc)
    gain_x = gains["x"]
    if gain_x < 1 or gm_win <= 0:
        raise BenchFail("cmp run: gain to the regenerating nodes %.3g (charge injection), the pair's mean gm"
                        " %.3g uS" % (gain_x, gm_win * 1e6))
    kt = bm.K_BOLTZMANN * (temp_c + 273.15)
    s_in = None
    gms = []
    for n, ((model, params, bulk), count) in enumerate(comparator_pair(netlist_text).items()):
        out = os.path.join(runner.work, "pair_noise%d.txt" % n)
        if os.path.exists(out):
            os.remove(out)
        text = runner.run("noise%d" % n, runner.deck("model_noise.sp", {
            "VS": "%.6g" % vs, "VD": "%.6g" % vd, "BULK": bulk, "PAIR_MODEL": model,
            "PAIR_PARAMS": params, "FLO": "%.6g" % flo, "OUTFILE": out}))
        gm, _ = echoed(text, "pair_op", 2, "noise", rows=1)[0]
        rchk = echoed(text, "check_onoise", 1, "noise", rows=1)[0][0]
        r_hand = math.sqrt(4 * kt * RCHECK_OHM)
        if abs(rchk / r_hand - 1) > RCHECK_TOL:
            raise BenchFail("noise run: the divider's .noise reads %.4g V/sqrt(Hz) against 4kTR's %.4g: "
                            ".noise is not running right" % (rchk, r_hand))
        try:
            spec = np.array(read_table(out, 2))
        except BenchError as e:
            raise BenchFail("noise run: %s" % e)
        if gm <= 0 or len(spec) < 20 or np.any(spec[:, 1] <= 0):
            raise BenchFail("noise run: gm %g, %d spectrum points" % (gm, len(spec)))
        gms += [gm] * count
        f = spec[:, 0]
        s = count * spec[:, 1] ** 2
        s_in = s if s_in is None else s_in + s
    # n_side equal fingers a side in parallel: a side's input-referred density is a finger's over
    # n_side, so the two sides give 2 S_finger / n_side = (sum of count x S_finger) / n_side^2
    s_in = s_in / n_side ** 2
    weight = np.sinc(f * t_int) ** 2
    gm_op = float(np.mean(gms)) * n_side
    pair_sigma = math.sqrt(trapezoid(s_in * weight, f) * gm_op / gm_win)
    pair_hand = math.sqrt(4 * GAMMA * kt / (gm_win * t_int))
    ratio = pair_sigma / pair_hand
    if not NOISE_RATIO[0] <= ratio <= NOISE_RATIO[1]:
        raise BenchFail("noise run: the pair's .noise figure %.1f uV is %.2f of its hand estimate %.1f uV, "
                        "outside %.1f to %.1f" % (pair_sigma * 1e6, ratio, pair_hand * 1e6, *NOISE_RATIO))
    reset_x = math.sqrt(2 * kt / caps["x"][0]) / gains["x"]
    reset_d = math.sqrt(2 * kt / caps["d"][0]) / gains["d"]
    reset = math.hypot(reset_x, reset_d)
    white = float(np.interp(1.0 / (2 * t_int), f, s_in))
    return {"sigma": math.hypot(pair_sigma, reset), "hand": math.hypot(pair_hand, reset), "pair": pair_sigma,
            "pair_hand": pair_hand, "ratio": ratio, "reset": reset, "reset_x": reset_x, "reset_d": reset_d,
            "c_x": caps["x"][0], "c_x_diff": caps["x"][1], "c_d": caps["d"][0], "c_d_diff": caps["d"][1],
            "gain_x": gains["x"], "gain_d": gains["d"], "t_int": t_int, "t_lag": t_lag_ns * 1e-9, "vs": vs, "vd": vd,
            "tau_reg": tau_reg, "t_release": t_off - (t_on - t_lag_ns * 1e-9),
            "gm": gm_op, "gm_win": gm_win, "t_dec": t_dec_ns * 1e-9, "white": white, "rcheck": rchk / r_hand}


def comparator_offset(runner):
    """Offset sigma over OFFSET_INSTANCES instances of the comparator with the kit's mismatch on,
    each bisected on its own; OFFSET_DECKS decks of equal share, deck k seeded with the header's
    seed + k (one deck of 30 took 226 s at tt, five of six about 70 s: in one deck the step
    control serves every instance's regeneration at once)."""
    n, vr, steps = OFFSET_INSTANCES // OFFSET_DECKS, OFFSET_RANGE_MV, OFFSET_STEPS
    ids = range(1, n + 1)
    inst = "\n".join(".param vos%d = 0\nVip%d inp%d 0 {vcm + vos%d/2}\nVin%d inn%d 0 {vcm - vos%d/2}\n"
                     "X%d inp%d inn%d clk outp%d outn%d rdy%d vdd 0 bulrush_comparator\nCL%d outp%d 0 5f"
                     % ((i,) * 15) for i in ids)
    init = "\n".join("let lo%d = %g\nlet hi%d = %g" % (i, -vr / 2e3, i, vr / 2e3) for i in ids)
    alter = "\n".join("  let mid%d = (lo%d + hi%d)/2\n  alterparam vos%d = $&mid%d" % ((i,) * 5) for i in ids)
    decide = "\n".join("  let vddm = -1\n  let od = -100\n  meas tran vddm find v(vdd) at=3n\n"
                        "  meas tran od find v(outp%d) at=38n\n  if od lt -50\n    echo \"offset_missing = %d\"\n"
                        "  end\n  if od gt vddm/2\n    let hi%d = mid%d\n"
                        "  else\n    let lo%d = mid%d\n  end" % ((i,) * 6) for i in ids)
    report = "\n".join("let off%d = (lo%d + hi%d)/2*1e3\necho \"offset = %d $&off%d\"" % ((i,) * 5) for i in ids)
    saves = "v(vdd) " + " ".join("v(outp%d)" % i for i in ids)
    text = read_text(runner.header)
    if len(re.findall(r"(?m)^\.param MC_MM_SWITCH=0\s*$", text)) != 1:
        raise BenchFail("header %s: expected one '.param MC_MM_SWITCH=0' line" % runner.header)
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\s*$", text)
    if len(seeds) != 1:
        raise BenchFail("header %s: expected one '.option seed=N' line" % runner.header)
    offs = []
    for k in range(OFFSET_DECKS):
        mm_header = os.path.join(runner.work, "header_mm%d.spice" % k)
        with open(mm_header, "w") as f:
            f.write(re.sub(r"(?m)^\.option seed=\d+\s*$", ".option seed=%d" % (int(seeds[0]) + k),
                           re.sub(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)))
        out = runner.run("offset%d" % k, runner.deck("model_offset.sp", {
            "INSTANCES": inst, "INIT": init, "ALTER": alter, "DECIDE": decide, "REPORT": report,
            "SAVES": saves, "VR_MV": vr / 2, "NSTEP": steps, "MM_HEADER": mm_header}))
        if re.search(r"(?m)^offset_missing = ", out):
            raise BenchFail("offset run %d: a decision was not read" % k)
        offs.append([o for _, o in echoed(out, "offset", 2, "offset%d" % k, rows=n)])
    if any(np.allclose(offs[j], offs[k]) for k in range(OFFSET_DECKS) for j in range(k)):
        raise BenchFail("offset run: two decks drew the same offsets: their seeds took no effect")
    offs = np.concatenate(offs)
    if np.any(np.abs(offs) > 0.99 * vr / 2):
        raise BenchFail("offset run: an instance's offset lies outside +-%g mV: %s" % (vr / 2, offs))
    if np.ptp(offs) < vr / 2 ** steps * 4:
        raise BenchFail("offset run: every instance split at the same input: the mismatch switch took no effect")
    return float(np.std(offs, ddof=1)) * 1e-3, offs


# ------------------------------------------------------------------ the model's figures
def sampled_inputs(lev, ron, c_s, t_track, vref, vcm, amplitude, phase=0.1, n_fft=N_FFT, fin_bin=FIN_BIN):
    """Held values of V(TOPP) - V(TOPN) over VREF for the coherent sine (settling and lag)."""
    n = np.arange(n_fft)
    fin = fin_bin * FS / n_fft

    def tau(v):
        return (np.interp(v, lev, ron) + R_SOURCE) * c_s

    held = []
    for sign in (1.0, -1.0):
        def v_in(dt, sign=sign):
            return vcm + sign * amplitude * vref / 2 * np.sin(2 * np.pi * fin * (n / FS + dt) + phase)
        alpha, beta = bm.track_coefficients(v_in, t_track, tau)
        held.append(bm.sample_sequence(alpha, beta, vcm))
    return (held[0] - held[1]) / vref, held


def draw_record(w, v_os, rng, sigma_n, sigma_ktc, sample):
    """One mismatch draw's coherent record, its tone AMPLITUDE_DBFS below the draw's own full
    scale, and its clipping margin in LSB: the codes span centre +- FS on the input less the
    offset, so margin = FS - amplitude - |v_os - centre|. sample(a) gives the held inputs for
    the amplitude a (over VREF); sigma_n, sigma_ktc over VREF. Returns codes, margin, FS."""
    fs, centre, lsb = (float(v[0]) for v in bm.full_scale(w[None]))
    a = 10 ** (AMPLITUDE_DBFS / 20) * fs
    x_s = sample(a)
    noise = rng.standard_normal((x_s.size, bm.N_BITS)) * sigma_n
    x = x_s + rng.standard_normal(x_s.size) * sigma_ktc
    return bm.convert(x, w, v_os, noise), (fs - a - abs(v_os - centre)) / lsb, fs


def main():
    root = os.getcwd()
    header, netlist_path, work = need_env("SIGNOFF_HEADER"), need_env("SIGNOFF_NETLIST"), need_env("SIGNOFF_DIR")
    corner = need_env("SIGNOFF_CORNER")
    vdd, temp = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_TEMP")
    vref, vcm = env_float("SIGNOFF_VREF"), env_float("SIGNOFF_VCM")
    for p in (header, netlist_path):
        if not os.path.isfile(p):
            raise BenchFail("missing %s" % p)
    os.makedirs(work, exist_ok=True)
    netlist_text = read_text(netlist_path)
    try:
        netlist = bm.ArrayNetlist.parse(netlist_text)
    except bm.ModelError as e:
        raise BenchFail("netlist %s: %s" % (netlist_path, e))
    runner = Runner(root, work, header, netlist_path)
    at = "at %s" % corner

    # the expensive run first, in the background
    power = runner.start("power", power_deck(root, header, netlist_path, top_copy(root, work)))
    try:
        unit_c = unit_values(runner, netlist.unit_sizes())
        cu = float(np.mean(list(unit_c.values())))
        c_sw, q_idle = switch_caps(runner, vref, vcm)
        c_cmp, c_boot, v_top, chord = top_load(runner, vcm)
        array = bm.Array(netlist, unit_c, c_sw, c_top=c_cmp + c_boot)
        c_s = float(np.mean(array.sampled_c()))
        lev, ron, ton, boost = sampling_switch(runner)
        flo = FS / N_FFT
        cmp = comparator_noise(runner, netlist_text, vdd, temp, flo)
        sigma_os, offs = comparator_offset(runner)
    except BaseException:
        power[0].kill()
        power[0].wait()
        raise
    runner.finish("power", *power)
    e_tr, codes, leads = power_result(work)

    # ---- energy: the same codes as the transistors, the sequencer's EMCS
    schur = array.schur()
    e_model = float(np.mean([bm.conversion_energy(schur, c, vref, vcm, "emcs") for c in codes]))
    cuv = cu * vref ** 2
    err = abs(e_model - e_tr) / e_tr * 100
    all_codes = range(2 ** bm.N_BITS)
    e_emcs = bm.average_energy(schur, all_codes, vref, vcm, "emcs")
    e_mcs = bm.average_energy(schur, all_codes, vref, vcm, "mcs")
    ideal = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).schur()
    e_ideal = float(np.mean([bm.conversion_energy(ideal, c, 1.0, 0.5, "emcs") for c in codes]))

    # ---- sampling and decisions
    t_track = 2 * TCLK - float(ton[ton > 0].max())     # where the boost was found at all
    open_at = lev[~np.isfinite(ron)]
    ron = bound_open(ron, c_s, t_track)
    w_nom = array.weights()[0]
    fs_nom = float(bm.full_scale(w_nom[None])[0][0])
    amp = 10 ** (AMPLITUDE_DBFS / 20)
    x_s, held = sampled_inputs(lev, ron, c_s, t_track, vref, vcm, amp * fs_nom)
    ph = 2 * np.pi * FIN_BIN * np.arange(N_FFT) / N_FFT
    basis = np.stack([np.sin(ph), np.cos(ph), np.ones(N_FFT)], axis=1)
    fit = basis @ np.linalg.lstsq(basis, x_s, rcond=None)[0]
    settle_err_lsb = float(np.abs(x_s - fit).max() * 512)          # what no gain, phase or DC removes
    kt = bm.K_BOLTZMANN * (temp + 273.15)
    ktc = math.sqrt(kt / c_s)
    sigma_n = cmp["sigma"]
    rng = np.random.default_rng(SEED_SNDR)
    sndrs, margins, fss = [], [], []
    for _ in range(SNDR_DRAWS):
        w = array.weights(array.draw(1, bm.A_MIM_REF, rng))[0]
        os_ = rng.standard_normal() * sigma_os / vref
        codes_d, margin, fs = draw_record(w, os_, rng, sigma_n / vref, math.sqrt(2) * ktc / vref,
                                          lambda a: sampled_inputs(lev, ron, c_s, t_track, vref, vcm, a)[0])
        sndrs.append(bm.sndr_db(codes_d, FIN_BIN))
        margins.append(margin)
        fss.append(fs)
    sndr = bm.worst(sndrs, higher_is_better=True)
    clip_margin = bm.worst(margins, higher_is_better=True)
    sndr_nom = bm.sndr_db(bm.convert(x_s, w_nom), FIN_BIN)

    def inl_p95(a_mim, seed):
        rng = np.random.default_rng(seed)
        peaks = []
        for _ in range(INL_DRAWS // 250):
            peaks.append(bm.peak_inl(array.weights(array.draw(250, a_mim, rng))))
        peaks = np.concatenate(peaks)
        return bm.percentile(peaks, 95), peaks

    inl95, peaks = inl_p95(bm.A_MIM_REF, SEED_INL)
    inl95_047, _ = inl_p95(bm.A_MIM_COMBINED, SEED_INL)
    inl_nom = float(bm.peak_inl(w_nom[None])[0])
    # ---- full scale: the model's codes against the transistors' on the power run's inputs
    x_pw = np.array([read_params(os.path.join(root, "tests", "cases", "power_codes.sp"))["pw_x%d" % i]
                     for i in range(1, N_POWER_CONV + 1)])
    model_codes = bm.convert(x_pw, w_nom)
    gain_tr, gain_mc = bm.code_gain(x_pw, codes), bm.code_gain(x_pw, model_codes)
    gain_model = 1 / fs_nom - 1

    # ---- print: parameters with their runs, then the four figures
    def p(name, value, fmt, src):
        print(("%s = " + fmt + "  # %s") % (name, value, src))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# bulrush-adc model at %s (vdd %.2f V, %g C, VREF %.2f V, VCM %.2f V)" % (corner, vdd, temp, vref, vcm))
    for name, v in (("vdd_v", vdd), ("temp_c", temp), ("vref_v", vref), ("vcm_v", vcm)):
        p(name, v, "%g", "the corner %s (signoff's environment)" % corner)
    for (w_um, l_um), c in sorted(unit_c.items()):
        p("unit_c_ff", c * 1e15, "%.4f", "cap_mim_m3_1 w=%g l=%g, one-unit AC run %s" % (w_um, l_um, at))
    groups = netlist.group_units()
    print("# array: %d units, %s" % (len(netlist.units), " ".join(
        "%d/%d" % (groups.get(("TOPP", "BP%d" % k), 0), groups.get(("TOPN", "BN%d" % k), 0)) for k in bm.CAPS)))
    c_tb = sum(netlist.parasitic("TOPP", b) for b in bm.DRIVEN)
    p("c_top_gnd_ff", netlist.parasitic("TOPP", "0") * 1e15, "%.1f", "TOPP to VSS and substrate, extracted C lines")
    p("c_top_topn_ff", netlist.parasitic("TOPP", "TOPN") * 1e15, "%.1f", "TOPP to TOPN, extracted C lines")
    p("c_top_plates_ff", c_tb * 1e15, "%.1f", "TOPP to the bottom plates besides the units (part of the weights), extracted")
    p("c_top_cmp_ff", c_cmp * 1e15, "%.2f", "comparator input in reset, dQ/dV over the top plate's 0..%.1f V, "
      "charge run %s (chord per 0.2 V step %s fF)" % (2 * vcm, at, " ".join("%.1f" % (c * 1e15) for c in chord[:, 0])))
    p("c_top_switch_ff", c_boot * 1e15, "%.2f", "open sampling switch's output, the same run (chord %s fF)"
      % " ".join("%.1f" % (c * 1e15) for c in chord[:, 2]))
    p("c_sampled_pf", c_s * 1e12, "%.4f", "top plate in tracking: extracted array, comparator and switch %s" % at)
    p("c_bp9_gnd_ff", netlist.parasitic("BP9", "0") * 1e15, "%.1f", "extracted C lines")
    p("c_bp8_bp9_ff", netlist.parasitic("BP8", "BP9") * 1e15, "%.1f", "extracted C lines")
    for k in sorted(c_sw, reverse=True):
        p("c_sw%d_ff" % k, c_sw[k] * 1e15, "%.2f", "dacsw charge run %s (VREF charge a plate visit / (VREF-VCM))" % at)
    p("q_idle_fc", q_idle * 1e15, "%.3f", "dacsw charge run %s, window with nothing moving" % at)
    for v, r in zip(lev, ron):
        p("ron_%02d_ohm" % round(v * 10), r, "%.1f", "bootstrap transient %s, IN = %.1f V" % (at, v))
    p("ron_max_ohm", ron.max(), "%.1f", "bootstrap transient %s" % at)
    if open_at.size:
        print("# the switch did not settle the test step at IN = %s V: Ron there is at least %.0f ohm, "
              "so sndr_db is at most what is printed" % (" ".join("%.1f" % v for v in open_at), RON_DT / RON_LOAD_F))
    p("boost_min_v", boost.min(), "%.3f", "bootstrap transient %s, g - IN 75 ns into tracking" % at)
    p("t_on_ns", ton[ton > 0].max() * 1e9, "%.2f", "bootstrap transient %s, SMP to 90 %% of the boost" % at)
    if np.any(ton <= 0):
        print("# the boost never reached 90 %% of its value at IN = %s V (gate below the input there)"
              % " ".join("%.1f" % v for v in lev[ton <= 0]))
    p("t_track_ns", t_track * 1e9, "%.2f", "two clocks less t_on")
    p("tau_max_ns", (ron.max() + R_SOURCE) * c_s * 1e9, "%.3f", "(ron_max + 100 ohm) x c_sampled")
    p("settle_err_max_lsb", settle_err_lsb, "%.3f", "sampled sine less its best-fit sine (amplitude, phase, DC): settling and signal-dependent lag")
    p("ktc_uv", ktc * 1e6, "%.1f", "sqrt(kT/C_sampled), each side")
    p("cmp_t_int_ns", cmp["t_int"] * 1e9, "%.3f", "comparator transient %s, the tail's turn-on (10 %% of its peak "
      "current) to the onset of regeneration (V(XP) - V(XN) growing within twice the regeneration's time constant)" % at)
    p("cmp_tau_reg_ps", cmp["tau_reg"] * 1e12, "%.1f", "the same run, regeneration time constant, fitted where V(XP) - V(XN) "
      "is 10 to 1000 times the input")
    p("cmp_t_tail_ns", cmp["t_lag"] * 1e9, "%.3f", "the same run, CLK's 50 % rise to the tail's turn-on")
    p("cmp_t_release_ns", cmp["t_release"] * 1e9, "%.3f", "the same run, CLK's 50 % "
      "rise to the reset's release (CKB through 0.1 VDD), where the injection runs place their charge")
    p("cmp_t_dec_ns", cmp["t_dec"] * 1e9, "%.3f", "comparator transient %s, CLK to RDY at 0.5 mV" % at)
    p("cmp_vs_int_v", cmp["vs"], "%.3f", "comparator transient %s, tail node mean over T_int" % at)
    p("pair_gm_us", cmp["gm"] * 1e6, "%.1f", "input pair operating point %s at the window's mean bias" % at)
    p("pair_gm_win_us", cmp["gm_win"] * 1e6, "%.1f", "the pair's gm averaged over the window in the transient, "
      "(1/T_int) integral of gm dt")
    p("cmp_noise_density_nv", math.sqrt(cmp["white"]) * 1e9, "%.2f", ".noise %s, pair input-referred at 1/(2 T_int), nV/sqrt(Hz)" % at)
    p("cmp_noise_pair_uv", cmp["pair"] * 1e6, "%.1f", ".noise of the pair %s over sinc^2(f T_int) from fs/4096 "
      "(thermal and flicker), referred through gm_win" % at)
    p("cmp_noise_pair_hand_uv", cmp["pair_hand"] * 1e6, "%.1f", "hand estimate 4 gamma kT/(gm_win T_int), gamma 2/3, "
      "pair thermal only")
    p("cmp_noise_ratio", cmp["ratio"], "%.3f", "the two: the bench fails outside %.1f to %.1f" % NOISE_RATIO)
    p("noise_check_4ktr", cmp["rcheck"], "%.4f", ".noise of a 10 k || 10 k divider over sqrt(4kTR), the same deck")
    p("cmp_c_x_ff", cmp["c_x"] * 1e15, "%.2f", "regenerating node XP (XN) to the differential mode in reset, AC run %s "
      "(XP, XN differ by %.2f fF)" % (at, cmp["c_x_diff"] * 1e15))
    p("cmp_c_d_ff", cmp["c_d"] * 1e15, "%.2f", "the pair's drain DP (DN) likewise (DP, DN differ by %.2f fF)" % (cmp["c_d_diff"] * 1e15))
    p("cmp_gain_x", cmp["gain_x"], "%.2f", "input to V(XP) - V(XN): charge on XP, XN as the reset lets go over the input that "
      "cancels it, bisected %s (the bench fails under 1)" % at)
    p("cmp_gain_d", cmp["gain_d"], "%.2f", "input to V(DP) - V(DN), the same way")
    p("cmp_noise_reset_x_uv", cmp["reset_x"] * 1e6, "%.1f", "reset kT/C of XP, XN at the input: sqrt(2kT/C_X)/A_X")
    p("cmp_noise_reset_d_uv", cmp["reset_d"] * 1e6, "%.1f", "reset kT/C of DP, DN at the input: sqrt(2kT/C_D)/A_D")
    p("cmp_noise_reset_uv", cmp["reset"] * 1e6, "%.1f", "the two in quadrature")
    p("cmp_noise_uv", sigma_n * 1e6, "%.1f", "pair and resets in quadrature, the model's decision noise (estimate; "
      "the latch's own noise during regeneration is not included)")
    p("cmp_noise_hand_uv", cmp["hand"] * 1e6, "%.1f", "pair's hand estimate and reset in quadrature")
    p("cmp_offset_sigma_mv", sigma_os * 1e3, "%.2f", "%d comparator instances, kit mismatch on, %s; static: "
      "removed by the endpoint fit, DC in the spectrum (values %s mV)" % (OFFSET_INSTANCES, at, " ".join("%.1f" % (o,) for o in offs)))
    p("cmp_offset_max_mv", float(np.abs(offs).max()), "%.2f", "largest of the %d instances" % OFFSET_INSTANCES)
    p("a_mim_pct_um", bm.A_MIM_REF * 100, "%.2f", "SkyWater SKY130 device models, cap_mim_m3_1 local mismatch "
      "(reference set); combined set 0.47 %*um")
    p("sigma_unit_pct", bm.A_MIM_REF / math.sqrt(netlist.units[0][2] * netlist.units[0][3]) * 100, "%.3f", "A/sqrt(W L)")
    print("# transistor codes %s; the model's nominal array gives %s for the same inputs"
          % (" ".join(map(str, codes)), " ".join(map(str, model_codes))))
    p("gain_tr_pct", gain_tr * 100, "%.3f", "transistors, power transient %s: least-squares code line over its 8 inputs" % at)
    p("gain_model_codes_pct", gain_mc * 100, "%.3f", "model's nominal array, the same inputs and line")
    p("gain_model_pct", gain_model * 100, "%.3f", "model's nominal array, endpoint line of its code edges")
    p("fs_model_v", fs_nom * vref, "%.4f", "model's full scale +-VREF/(1+g), nominal array")
    p("fs_tr_v", vref / (1 + gain_tr), "%.4f", "transistors' full scale +-VREF/(1+g) from gain_tr_pct")
    p("e_vref_tr_pj", e_tr * 1e12, "%.4f", "power transient %s, conversions 1..8" % at)
    p("reset_events", len(leads), "%d", "power transient %s: early resets in conversions 1..8" % at)
    p("reset_lead_ns", min(leads), "%.2f", "the same: least time from a reset plate at VCM to the next plate "
      "leaving it (benches/power_post.py's reset_leads); the row early_reset_order")
    p("e_vref_tr_cu", e_tr / cuv, "%.1f", "the same in Cu*VREF^2 (Cu = unit_c at this corner)")
    p("e_vref_model_pj", e_model * 1e12, "%.4f", "model, EMCS reset first, same codes")
    p("e_vref_model_cu", e_model / cuv, "%.1f", "the same in Cu*VREF^2")
    p("e_vref_ideal_cu", e_ideal, "%.1f", "ideal array, same codes")
    p("e_emcs_all_cu", e_emcs / cuv, "%.1f", "model, all 1024 codes")
    p("e_mcs_all_cu", e_mcs / cuv, "%.1f", "model, all 1024 codes, plain MCS")
    p("sndr_nominal_db", sndr_nom, "%.2f", "no mismatch, no noise: settling, lag and quantisation")
    p("sndr_best_db", max(sndrs), "%.2f", "best of the %d draws" % SNDR_DRAWS)
    p("tone_dbfs_vref", 20 * math.log10(amp * min(fss)), "%.2f", "the tone against +-VREF, the draw with the least "
      "full scale; each draw plays %.1f dB below its own full scale" % -AMPLITUDE_DBFS)
    p("clip_margin_lsb", clip_margin, "%.2f", "least over the %d draws of FS - amplitude - |offset - centre|, "
      "in the draw's LSB (noise peaks aside)" % SNDR_DRAWS)
    p("inl_nominal_lsb", inl_nom, "%.3f", "no mismatch")
    p("inl_p95_047_lsb", inl95_047, "%.3f", "comparison only: the combined set's 0.47 %*um")
    p("inl_median_lsb", float(np.median(peaks)), "%.3f", "%d draws, 2.8 %%*um" % INL_DRAWS)
    print("# CPU of the block runs %s: %.0f s (children)" % (at, cpu.ru_utime + cpu.ru_stime))
    bm_fig = [("energy_error_pct", err, "%.2f"), ("sndr_db", sndr, "%.2f"), ("inl_p95_lsb", inl95, "%.3f"),
              ("emcs_saving_pct", (1 - e_emcs / e_mcs) * 100, "%.2f"),
              ("gain_diff_pct", abs(gain_mc - gain_tr) * 100, "%.3f")]
    for name, v, fmt in bm_fig:
        print(("%s = " + fmt) % (name, v))


if __name__ == "__main__":
    try:
        main()
    except (BenchFail, bm.ModelError) as e:
        print("model bench: error: %s" % e, file=sys.stderr)
        sys.exit(1)

"""Error and energy model of bulrush-adc (numpy + scipy), written as its equations.

Method: *Enhanced SAR ADC Energy Efficiency from the Early Reset Merged Capacitor Switching
Algorithm*, section II (MCS, eq. 4), section III (EMCS) and section IV (the reset as its own
DAC operation), here on the array as extracted, with its parasitics.

1. Charge redistribution. The nets of the array are split into
     driven   D: the bottom plates BP9..BP0, BN9..BN0 (set by bulrush_dacsw to 0, VCM or VREF);
     floating F: TOPP, TOPN in hold, and any internal net that no short ties to ground (its
                 charge is conserved);
     ground:     VSS, 0 and every net a resistor under R_SHORT ties to them.
   With the nodal capacitance matrix C (units, extracted C lines, each plate's switch
   capacitance), charge conservation on F gives
     dV_F = A dV_D,      A = -C_FF^-1 C_FD,
   and the charge that the driven plates take is
     dQ_D = S dV_D,      S = C_DD - C_DF C_FF^-1 C_FD   (the Schur complement).
   An event (plates moved together) draws from VREF the charge taken by the plates that sit
   on VREF after it: E = VREF * sum_{b on VREF} (S dV)_b. A conversion's reference energy is
   the sum over its events; tracking puts every plate back on VCM and costs VREF nothing.
   Each top plate also carries its own load C_top to fixed nodes (the comparator's input in
   reset, the open sampling switch's output): it is in C_FF, so it lowers every weight alike
   and sets the full scale, FS = VREF C_T/(C_T + C_p) with C_p all the top plate's load.

2. Decisions. Cap k in state s_k (+1: BPk at 0, BNk at VREF; -1 the reverse; 0: both at VCM)
   moves V(TOPP) - V(TOPN) by -s_k w_k VREF, with the differential weight
     w_k = (g_BPk - g_BNk)/2,   g_b = A[TOPP, b] - A[TOPN, b]   (ideal: w_k = C_k / C_T).
   Decision j: d_j = [x_s - sum_k s_k w_k + (v_os + n_j)/VREF > 0], x_s the sampled input
   over VREF, v_os the comparator's offset, n_j its input-referred noise (Gaussian).
   EMCS (the sequencer): p = polarity of d_1, cap 9 := p; for j >= 2 a decision that
   disagrees with p returns cap 11-j to VCM first (its own event), then cap 10-j := p; a
   disagreeing tenth decision resets cap 1. MCS: cap 10-j := sign of d_j.

3. Mismatch. Each MiM unit is drawn on its own, c_i = Cu (1 + e_i), e_i ~ N(0, sigma_u),
   sigma_u = A_C / sqrt(W L); a group is the sum of its units. A_C = 2.8 %*um, the local
   term of cap_mim_m3_1 in the kit's reference model set (SkyWater SKY130 device models, MiM
   capacitor); the combined model set that signoff loads draws 0.47 %*um (MIM capacitor Ca
   CBCM data). The rows use 2.8 (pessimistic); 0.47 is there for comparison.

4. Sampling. Each side tracks for t_track through R(v) = Ron(v) + R_src into C_s (the
   sampled capacitance, array plus top-plate parasitic): dv/dt = (v_in(t) - v)/(R(v_in) C_s),
   starting from the previous sample (the plates' return to VCM restores it), so both the
   incomplete settling and the signal-dependent lag near Nyquist are in the sample; kT/C_s
   is added on each side.

5. Quantisation. The ideal code is floor(512 (x + 1)); SNDR from a 4096-point coherent FFT,
   peak INL from the code edges against an endpoint fit; the full scale of a draw from the
   same line (full_scale).
"""
import math
import re

import numpy as np

N_BITS = 10
CAPS = list(range(9, -1, -1))            # cap index order used everywhere: 9, 8, ..., 1, 0 (T)
DRIVEN = ["BP%d" % k for k in CAPS] + ["BN%d" % k for k in CAPS]
TOPS = ["TOPP", "TOPN"]
GROUND = {"0", "gnd", "vss", "vssa"}
R_SHORT = 1.0                             # ohm: a resistor below this ties its nets together
R_OPEN = 1e9                              # ohm: a resistor above this is no connection
A_MIM_REF = 2.8e-2                        # um: reference model set, the rows' coefficient
A_MIM_COMBINED = 0.47e-2                  # um: combined model set, for comparison
K_BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# ------------------------------------------------------------------ reading the array netlist
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    """A SPICE number with an optional scale suffix (1.3f, 2.1, 1e-14, 5meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word.strip())
    if not m:
        raise ModelError("not a number: %r" % word)
    suffix = m.group(2).lower()
    scale = 1.0
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(key):
            scale = _SUFFIX[key]
            break
    else:
        if suffix:
            raise ModelError("unknown scale suffix in %r" % word)
    return float(m.group(1)) * scale


def subckt_lines(text, name):
    """The element lines of one .subckt (continuations joined, comments dropped) and its ports."""
    lines, joined = [], []
    for raw in text.split("\n"):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split("$", 1)[0].rstrip()
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:].strip()
        else:
            joined.append(s)
    ports, inside = None, False
    for s in joined:
        words = s.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise ModelError("no complete .subckt %s in the netlist" % name)


class ArrayNetlist:
    """The array as the netlist gives it: MiM units and two-terminal parasitic capacitors."""

    def __init__(self, units, caps, ground, floating_extra):
        self.units = units                  # [(top, bottom, w_um, l_um, mult)]
        self.caps = caps                    # [(net_a, net_b, farad)], nets already mapped
        self.ground = ground                # nets tied to ground
        self.floating_extra = floating_extra

    @classmethod
    def parse(cls, text, name="bulrush_array"):
        ports, lines = subckt_lines(text, name)
        missing = [p for p in TOPS + DRIVEN + ["VSS"] if p not in ports]
        if missing:
            raise ModelError("%s lacks ports %s" % (name, " ".join(missing)))
        raw_units, raw_caps, shorts = [], [], []
        for words in lines:
            kind = words[0][0].upper()
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            if kind == "X" and len(plain) == 4 and "cap_mim_m3" in plain[3]:
                if "w" not in params or "l" not in params:
                    raise ModelError("MiM instance without w and l: %s" % " ".join(words))
                mult = spice_number(params.get("mult", params.get("m", "1")))
                raw_units.append((plain[1], plain[2], spice_number(params["w"]),
                                  spice_number(params["l"]), mult))
            elif kind == "C" and len(plain) >= 4:
                raw_caps.append((plain[1], plain[2], spice_number(plain[3])))
            elif kind == "R" and len(plain) >= 4:
                r = spice_number(plain[3])
                if r <= R_SHORT:
                    shorts.append((plain[1], plain[2]))
                elif r < R_OPEN:
                    raise ModelError("resistor %s of %g ohm in a capacitance-only array" % (plain[0], r))
            else:
                raise ModelError("unexpected line in %s: %s" % (name, " ".join(words)))
        # union of nets tied by shorts; a class that holds a ground name is ground
        parent = {}

        def find(n):
            parent.setdefault(n, n)
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for a, b in shorts:
            parent[find(a)] = find(b)
        nets = {n for u in raw_units for n in u[:2]} | {n for c in raw_caps for n in c[:2]}
        gclass = {find(n) for n in nets | {"VSS", "0"} if n.lower() in GROUND}
        ground = {n for n in nets | {"VSS", "0"} if find(n) in gclass}
        for p in TOPS + DRIVEN:
            if p in ground:
                raise ModelError("port %s is tied to ground" % p)

        def net(n):
            return "0" if n in ground else find(n)

        units = []
        for top, bot, w, l, m in raw_units:
            top, bot = net(top), net(bot)
            if top == "0" and bot == "0":
                continue                    # a dummy: both plates on VSS, no charge
            if top in DRIVEN and bot in TOPS:
                top, bot = bot, top         # a unit drawn the other way round still counts
            if top not in TOPS or bot not in DRIVEN:
                raise ModelError("MiM unit between %s and %s: not a top and a bottom plate" % (top, bot))
            units.append((top, bot, w, l, m))
        caps = [(net(a), net(b), c) for a, b, c in raw_caps if net(a) != net(b)]
        known = set(TOPS + DRIVEN + ["0"])
        extra = sorted({n for a, b, _ in caps for n in (a, b)} - known)
        if not units:
            raise ModelError("%s holds no MiM unit" % name)
        for b in DRIVEN:
            if not any(u[1] == b for u in units):
                raise ModelError("no MiM unit on %s" % b)
        return cls(units, caps, ground, extra)

    def unit_sizes(self):
        return sorted({(u[2], u[3]) for u in self.units})

    def group_units(self):
        """Units a group, {(top, bottom): count}."""
        out = {}
        for top, bot, _, _, m in self.units:
            out[(top, bot)] = out.get((top, bot), 0) + m
        return out

    def parasitic(self, a, b):
        return sum(c for x, y, c in self.caps if {x, y} == {a, b})


# ------------------------------------------------------------------ charge redistribution
class Array:
    """Capacitance matrix of the array at one corner, with or without mismatch draws.

    unit_c: {(w, l): farad} from the one-unit run; c_sw: {cap k: farad} switch capacitance
    of each bottom plate to ground; c_top: extra capacitance of each top plate to ground
    (comparator input, sampling switch), 0 by default."""

    def __init__(self, netlist, unit_c, c_sw=None, c_top=0.0):
        self.netlist = netlist
        self.floating = TOPS + list(netlist.floating_extra)
        self.nets = DRIVEN + self.floating
        self.ix = {n: i for i, n in enumerate(self.nets)}
        n = len(self.nets)
        self.fixed = np.zeros((n, n))
        for a, b, c in netlist.caps:
            self._add(self.fixed, a, b, c)
        for k, c in (c_sw or {}).items():
            self._add(self.fixed, "BP%d" % k, "0", c)
            self._add(self.fixed, "BN%d" % k, "0", c)
        for t in TOPS:
            self._add(self.fixed, t, "0", c_top)
        # groups: pattern matrix and the units that sum into each
        self.groups = sorted(netlist.group_units())
        gi = {g: i for i, g in enumerate(self.groups)}
        self.pattern = np.zeros((len(self.groups), n, n))
        for i, (top, bot) in enumerate(self.groups):
            self._add(self.pattern[i], top, bot, 1.0)
        self.unit_group = np.array([gi[(u[0], u[1])] for u in netlist.units])
        try:
            self.unit_value = np.array([unit_c[(u[2], u[3])] * u[4] for u in netlist.units])
        except KeyError as e:
            raise ModelError("no unit value for MiM size %s" % (e,))
        self.unit_area = np.array([u[2] * u[3] * u[4] for u in netlist.units])

    def _add(self, mat, a, b, c):
        ia, ib = self.ix.get(a), self.ix.get(b)
        if ia is not None:
            mat[ia, ia] += c
        if ib is not None:
            mat[ib, ib] += c
        if ia is not None and ib is not None:
            mat[ia, ib] -= c
            mat[ib, ia] -= c

    def group_sums(self, eps=None):
        """Group capacitances, shape (draws, groups); eps (draws, units) relative unit errors."""
        vals = self.unit_value[None, :] * (1.0 if eps is None else 1.0 + eps)
        out = np.zeros((vals.shape[0], len(self.groups)))
        for g in range(len(self.groups)):
            out[:, g] = vals[:, self.unit_group == g].sum(axis=1)
        return out

    def matrices(self, eps=None):
        """Nodal matrices, shape (draws, n, n)."""
        return self.fixed[None] + np.einsum("dg,gij->dij", self.group_sums(eps), self.pattern)

    def split(self, cmat):
        nd = len(DRIVEN)
        return cmat[..., :nd, :nd], cmat[..., :nd, nd:], cmat[..., nd:, :nd], cmat[..., nd:, nd:]

    def transfer(self, eps=None):
        """A = -C_FF^-1 C_FD, shape (draws, floating, driven)."""
        _, _, cfd, cff = self.split(self.matrices(eps))
        return -np.linalg.solve(cff, cfd)

    def weights(self, eps=None):
        """Differential weights w_k (caps 9..0), shape (draws, 10)."""
        a = self.transfer(eps)
        g = a[:, 0, :] - a[:, 1, :]                       # d(TOPP - TOPN)/dV_b
        nd = len(CAPS)
        return 0.5 * (g[:, :nd] - g[:, nd:])

    def schur(self):
        """S = C_DD - C_DF C_FF^-1 C_FD of the nominal array, the plates' effective matrix."""
        cdd, cdf, cfd, cff = self.split(self.matrices()[0:1])
        return (cdd - cdf @ np.linalg.solve(cff, cfd))[0]

    def sampled_c(self):
        """Capacitance of each top plate with every other net held (tracking): C_FF diagonal."""
        cmat = self.matrices()[0]
        return cmat[self.ix["TOPP"], self.ix["TOPP"]], cmat[self.ix["TOPN"], self.ix["TOPN"]]

    def total_units_c(self):
        return float(self.unit_value.sum())

    def draw(self, draws, a_mim, rng):
        """Relative unit errors, shape (draws, units): sigma_u = A_C / sqrt(W L) (A_C in um)."""
        sigma = a_mim / np.sqrt(self.unit_area)
        return rng.standard_normal((draws, len(self.unit_value))) * sigma[None, :]


def ideal_netlist(units_per_cap=None):
    """The ideal differential array: 2 x (256, ..., 1, T) units, no parasitics."""
    units = []
    for k in CAPS:
        n = 2 ** (k - 1) if k >= 1 else 1
        if units_per_cap:
            n = units_per_cap[k]
        for side, top in (("P", "TOPP"), ("N", "TOPN")):
            units += [(top, "B%s%d" % (side, k), 1.0, 1.0, 1.0)] * n
    return ArrayNetlist(units, [], {"0", "VSS"}, [])


# ------------------------------------------------------------------ switching sequences
def code_bits(code):
    """Decisions d_1..d_10 of a code (d_1 = MSB)."""
    return [(int(code) >> (N_BITS - j)) & 1 for j in range(1, N_BITS + 1)]


def cap_index(k):
    return CAPS.index(k)


def conversion_events(code, scheme="emcs"):
    """States (caps 9..0) after each DAC event of one conversion, from all at VCM.

    emcs:        the sequencer: the early reset is its own event, before the next cap moves;
                 a disagreeing tenth decision resets cap 1.
    emcs_paper:  the same without the reset after the tenth decision (section III's count).
    emcs_merged: the reset moves together with the next cap (one event).
    mcs:         plain merged capacitor switching, cap 10-j to the sign of d_j."""
    d = code_bits(code)
    s = np.zeros(len(CAPS), dtype=int)
    out = []
    if scheme == "mcs":
        for j in range(1, N_BITS):
            s[cap_index(10 - j)] = 1 if d[j - 1] else -1
            out.append(s.copy())
        return out
    if scheme not in ("emcs", "emcs_paper", "emcs_merged"):
        raise ModelError("unknown scheme %s" % scheme)
    p = 1 if d[0] else -1
    s[cap_index(9)] = p
    out.append(s.copy())
    for j in range(2, N_BITS + 1):
        reset = d[j - 1] != d[0]
        if j == N_BITS:
            if reset and scheme == "emcs":
                s[cap_index(1)] = 0
                out.append(s.copy())
            break
        if reset:
            s[cap_index(11 - j)] = 0
            if scheme != "emcs_merged":
                out.append(s.copy())
        s[cap_index(10 - j)] = p
        out.append(s.copy())
    return out


def plate_voltages(states, vref, vcm):
    """Driven-net voltages (BP9..BP0, BN9..BN0) for cap states."""
    states = np.asarray(states)
    level = {1: 0.0, 0: vcm, -1: vref}
    bp = [level[int(x)] for x in states]
    bn = [level[int(-x)] for x in states]
    return np.array(bp + bn)


def conversion_energy(schur, code, vref, vcm, scheme="emcs"):
    """Reference energy of one conversion (J): sum over events of VREF * charge into VREF's plates."""
    v = plate_voltages(np.zeros(len(CAPS), dtype=int), vref, vcm)
    e = 0.0
    for s in conversion_events(code, scheme):
        v_new = plate_voltages(s, vref, vcm)
        dq = schur @ (v_new - v)
        on_ref = np.isclose(v_new, vref)
        e += vref * float(dq[on_ref].sum())
        v = v_new
    return e


def average_energy(schur, codes, vref, vcm, scheme="emcs"):
    return float(np.mean([conversion_energy(schur, c, vref, vcm, scheme) for c in codes]))


# ------------------------------------------------------------------ decisions and codes
def emcs_update(s, j, d, d1, scheme="emcs"):
    """Cap states after decision j (1-based) with decision d and first decision d1 (arrays)."""
    s = s.copy()
    if scheme == "mcs":
        if j < N_BITS:
            s[:, cap_index(10 - j)] = np.where(d, 1, -1)
        return s
    p = np.where(d1, 1, -1)
    if j == 1:
        s[:, cap_index(9)] = p
        return s
    if j < N_BITS:
        reset = d != d1
        c = cap_index(11 - j)
        s[:, c] = np.where(reset, 0, s[:, c])
        s[:, cap_index(10 - j)] = p
    return s


def convert(x, w, v_os=0.0, noise=None, scheme="emcs"):
    """SAR conversion of inputs x (over VREF, shape (n,)) with weights w (10,).

    v_os: offset over VREF; noise: (n, 10) input-referred noise per decision over VREF."""
    x = np.asarray(x, dtype=float)
    s = np.zeros((x.size, len(CAPS)), dtype=int)
    code = np.zeros(x.size, dtype=int)
    d1 = None
    for j in range(1, N_BITS + 1):
        v = x - s @ w + v_os
        if noise is not None:
            v = v + noise[:, j - 1]
        d = v > 0
        if j == 1:
            d1 = d
        code |= d.astype(int) << (N_BITS - j)
        s = emcs_update(s, j, d, d1, scheme)
    return code


def decision_states(scheme="emcs"):
    """State before each decision for every code, shape (1024, 10 decisions, 10 caps)."""
    codes = np.arange(2 ** N_BITS)
    bits = (codes[:, None] >> (N_BITS - np.arange(1, N_BITS + 1))[None, :]) & 1
    s = np.zeros((codes.size, len(CAPS)), dtype=int)
    out = np.zeros((codes.size, N_BITS, len(CAPS)))
    for j in range(1, N_BITS + 1):
        out[:, j - 1, :] = s
        s = emcs_update(s, j, bits[:, j - 1].astype(bool), bits[:, 0].astype(bool), scheme)
    return out, bits


def code_edges(w, scheme="emcs"):
    """Lower and upper input edge (over VREF) of every code, shape (draws, 1024) each.

    Code c holds x when every decision j matches its bit: x > T_j for bits 1 and x <= T_j
    for bits 0, with T_j = sum_k s_k w_k the level compared at decision j."""
    states, bits = decision_states(scheme)
    w = np.atleast_2d(w)
    t = np.einsum("cjk,dk->dcj", states, w)
    lo = np.where(bits[None] == 1, t, -np.inf).max(axis=2)
    hi = np.where(bits[None] == 0, t, np.inf).min(axis=2)
    return lo, hi


def inl_dnl(w, scheme="emcs"):
    """DNL and INL (LSB, endpoint fit) of codes 1..1022 from the code widths; (draws, 1022) each.

    The transition into code c is t_c = t_1 + sum of the widths of codes 1..c-1, so a missing
    code (width 0) reads DNL -1; the line runs through t_1 and t_1023."""
    lo, hi = code_edges(w, scheme)
    width = np.clip(hi[:, 1:-1] - lo[:, 1:-1], 0.0, None)          # codes 1..1022
    t = lo[:, 1:2] + np.concatenate([np.zeros((width.shape[0], 1)), np.cumsum(width, axis=1)], axis=1)
    return transition_inl(t)


def transition_inl(t):
    """DNL and INL (LSB) of codes 1..1022 from the transition levels t_1..t_1023 (draws, 1023),
    against the line through t_1 and t_1023 (endpoint fit)."""
    t = np.atleast_2d(t)
    lsb = (t[:, -1] - t[:, 0]) / (t.shape[1] - 1)
    inl = (t - t[:, :1]) / lsb[:, None] - np.arange(t.shape[1])[None, :]
    dnl = np.diff(t, axis=1) / lsb[:, None] - 1.0
    return dnl, inl[:, :-1]


def peak_inl(w, scheme="emcs"):
    _, inl = inl_dnl(w, scheme)
    return np.abs(inl).max(axis=1)


def full_scale(w, scheme="emcs"):
    """Full scale FS (over VREF), centre and LSB of each draw, shape (draws,) each.

    The endpoint line through t_1 and t_1023 gives LSB = (t_1023 - t_1)/1022; the 1024 codes
    span 2 FS = 1024 LSB about the centre (t_1 + t_1023)/2, so an input clips beyond
    centre +- FS. The gain error is g = 1/FS - 1: a top-plate load C_p besides the array's
    C_T gives FS = C_T/(C_T + C_p), g = C_p/C_T."""
    lo, _ = code_edges(w, scheme)
    t1, t1023 = lo[:, 1], lo[:, 2 ** N_BITS - 1]
    lsb = (t1023 - t1) / (2 ** N_BITS - 2)
    return 2 ** (N_BITS - 1) * lsb, (t1 + t1023) / 2, lsb


def code_gain(x, codes):
    """Gain error g of codes against their inputs x (over VREF): the least-squares line
    code = 512 (1 + g) x + c, as the transistors' codes give it."""
    slope = np.polyfit(np.asarray(x, dtype=float), np.asarray(codes, dtype=float), 1)[0]
    return float(slope / 2 ** (N_BITS - 1) - 1.0)


# ------------------------------------------------------------------ sampling
def track_coefficients(v_in, t_track, tau_of, steps=400):
    """Each sample as v_end = alpha * v_start + beta, for inputs v_in(t) over the tracking
    window (t from -t_track to 0 relative to each hold instant), tau_of(v) the time constant.

    v_in: callable of an array of times (s) relative to the hold instants, shape (n,)."""
    h = t_track / steps
    alpha = None
    beta = None
    for i in range(steps):
        t0 = -t_track + i * h
        u0, u1 = v_in(t0), v_in(t0 + h)
        tau = tau_of(0.5 * (u0 + u1))
        e = np.exp(-h / tau)
        m = (u1 - u0) / h
        # exact for an input linear over the step: v(h) = u0 + m(h - tau) + (v0 - u0 + m tau) e
        a_step = e
        b_step = u0 + m * (h - tau) + (-u0 + m * tau) * e
        if alpha is None:
            alpha, beta = a_step, b_step
        else:
            alpha, beta = a_step * alpha, a_step * beta + b_step
    return alpha, beta


def sample_sequence(alpha, beta, v_first, passes=2):
    """Held values of a periodic sequence: v_n = alpha_n v_(n-1) + beta_n, run to steady state."""
    v = float(v_first)
    out = np.empty_like(beta)
    for _ in range(passes):
        for n in range(beta.size):
            v = alpha[n] * v + beta[n]
            out[n] = v
    return out


# ------------------------------------------------------------------ spectrum
def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: signal bin against every other bin but DC."""
    x = np.asarray(codes, dtype=float)
    x = x - x.mean()
    spec = np.abs(np.fft.rfft(x)) ** 2
    n = x.size
    power = spec.copy()
    power[1:(n + 1) // 2] *= 2.0                                     # one-sided
    sig = power[signal_bin]
    noise = power[1:].sum() - sig
    if noise <= 0:
        return math.inf
    return 10.0 * math.log10(sig / noise)


def coherent_sine(n, cycles, amplitude, phase=0.1):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * k / n + phase)


def ideal_codes(x):
    """Code = floor(512 (x + 1)), clipped to 0..1023."""
    return np.clip(np.floor(512.0 * (np.asarray(x) + 1.0)), 0, 1023).astype(int)


# ------------------------------------------------------------------ the worst of several
def worst(values, higher_is_better):
    """The worst of draws or corners: the least when higher is better, else the largest.
    Independent of order; a NaN is never the worst by accident (it raises)."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError("worst of %r: empty or not finite" % (list(values),))
    return float(v.min() if higher_is_better else v.max())


def percentile(values, q):
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError("percentile of empty or non-finite values")
    return float(np.percentile(v, q))

"""Reading what a bulrush-adc deck wrote, for the post scripts of benches/.

Every reader fails loudly: a missing file, a short table, a word that is not a number or a
value that is not finite raises BenchError, and the post script exits non-zero, so a bench
whose output cannot be read never prints a figure.
"""
import math
import os
import re
import sys


class BenchError(Exception):
    pass


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set: run this through signoff, or give the folder")
    return d


def read_table(path, columns, rows=None):
    """Rows of `columns` numbers from a text table; '#' starts a comment."""
    if not os.path.isfile(path):
        raise BenchError("missing %s" % path)
    out = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.split()
            if len(words) != columns:
                raise BenchError("%s:%d: %d columns, expected %d" % (path, lineno, len(words), columns))
            try:
                vals = [float(w) for w in words]
            except ValueError:
                raise BenchError("%s:%d: not a number: %r" % (path, lineno, line))
            if not all(math.isfinite(v) for v in vals):
                raise BenchError("%s:%d: not finite: %r" % (path, lineno, line))
            out.append(vals)
    if rows is not None and len(out) != rows:
        raise BenchError("%s: %d rows, expected %d" % (path, len(out), rows))
    return out


_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*(?:\$.*)?$")


def read_params(path):
    """The `.param name = number` lines of a SPICE fragment (tests/cases)."""
    if not os.path.isfile(path):
        raise BenchError("missing %s" % path)
    params = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            m = _PARAM.match(s)
            if not m:
                raise BenchError("%s:%d: not a '.param name = number' line: %r" % (path, lineno, s))
            params[m.group(1)] = float(m.group(2))
    return params


TCLK_NS = 1e3 / 12.0        # 12 MHz conversion clock
EOC_TOL_NS = 5.0             # an EOC rise this far from the bench's schedule means misaligned codes


def check_conversions(rows, n, first_eoc_clocks):
    """Rows (index, EOC rise in ns, code) of n conversions, 12 clocks apart.

    Each conversion must end where the deck's input schedule assumes (the first EOC rise at
    first_eoc_clocks clock periods), or its input and its code would not belong together, and
    each code must be a whole number in 0..1023. Returns the codes."""
    if len(rows) != n:
        raise BenchError("%d conversions read, %d expected" % (len(rows), n))
    for i, (k, te_ns, code) in enumerate(rows):
        expect = (first_eoc_clocks + 12 * i) * TCLK_NS
        if int(k) != i or abs(te_ns - expect) > EOC_TOL_NS:
            raise BenchError("conversion %d ended at %.1f ns, expected %.1f ns" % (i, te_ns, expect))
        if code != int(code) or not 0 <= code <= 1023:
            raise BenchError("conversion %d: %g is not a code" % (i, code))
    return [int(r[2]) for r in rows]


def figure(name, value, fmt="%.4f"):
    print(("%s = " + fmt) % (name, value))


def main_guard(fn):
    """Run fn(); on BenchError print the reason and exit 1."""
    try:
        fn()
    except BenchError as e:
        print("post: error: %s" % e, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Prints the README's table of results from the sign-off reports, or the datasheet's.

Usage: python3 scripts/results_table.py [--corners] RUN-NAME build/signoff/bulrush/report.json \
           [build/signoff/bulrush_array/report.json build/signoff/bulrush_comparator/report.json \
            build/signoff/bulrush_bootstrap/report.json]

--corners prints the datasheet's table: each row's figure at tt, ss_cold and ff_hot and the
range of its mismatch samples, read from spec/values.csv beside each report.json.

One row for each row of the specification (signoff/bulrush.limits.toml), then the project's
own rows on its block benches (signoff/bulrush.toml), then the rows of each drawn cell's own
configuration (signoff/bulrush_array.toml, bulrush_comparator.toml, bulrush_bootstrap.toml): its
limit, the figure and where it was taken, the source, and whether it is met. The README's table
is this script's output, pasted with the run's name.

Sources: the whole-converter benches, the kickback bench and the model hold every cell that has a
layout key in signoff/bulrush.toml as its extraction (capacitance only) and the others as
schematic transistors; the comparator, bootstrap and switch benches hold one cell with bench-side
loads, extracted where it is drawn; each drawn cell's own rows are on its extraction alone (with
resistance where its configuration says so). A row measured at several values of a bench
parameter (`at`, e.g. kick_decisions at three source resistances) shows each value at each corner.
"""
import csv
import json
import os
import re
import sys
import tomllib

CONVERTER_BENCHES = ("linearity", "wake", "power", "powerdown", "testmode", "kickback")
LOGIC_BENCHES = ("logic", "reset", "flow")


def load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def drawn_cells():
    """The cells with a layout key in signoff/bulrush.toml, in words: "array, comparator and bootstraps"."""
    names = {"bulrush_array": "array", "bulrush_comparator": "comparator", "bulrush_bootstrap": "bootstraps",
             "bulrush_dacsw": "switch cell"}
    order = list(names)
    drawn = [c["name"] for c in load("signoff/bulrush.toml").get("cell", []) if c.get("layout")]
    cells = [names.get(c, c) for c in sorted(drawn, key=lambda c: order.index(c) if c in order else len(order))]
    if not cells:
        return ""
    return "extracted " + (cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1])


BLOCK_CELLS = {"comparator": "bulrush_comparator", "comparator_offset": "bulrush_comparator",
               "bootstrap": "bulrush_bootstrap", "dacsw": "bulrush_dacsw"}
OWN_CONFIGS = {"bulrush_array": "extracted array alone", "bulrush_comparator": "extracted comparator alone (RC)",
               "bulrush_bootstrap": "extracted bootstrap alone (RC)"}


def source(figure, config):
    bench = figure.split(".")[0]
    if config in OWN_CONFIGS:
        return OWN_CONFIGS[config]
    drawn = drawn_cells()
    if bench == "model":
        return "model, " + drawn if drawn else "model"
    if bench == "flow":
        return "sequencer, routed (stock flow)"
    if bench in LOGIC_BENCHES:
        return "sequencer RTL"
    if bench in CONVERTER_BENCHES:
        return "transistors, " + drawn if drawn else "transistors"
    cell = BLOCK_CELLS.get(bench)
    layouts = {c["name"] for c in load("signoff/bulrush.toml").get("cell", []) if c.get("layout")}
    return "transistors (block bench%s)" % (", extracted cell" if cell in layouts else "")


CORNERS = ("tt", "ss_cold", "ff_hot")


def bound_of(s):
    unit = s.get("unit", "")
    bound = ("<= %g %s" % (s["max"], unit)) if "max" in s else (">= %g %s" % (s["min"], unit))
    return bound + (" (stretch)" if s.get("stretch") else "")


def corner_values(report_path):
    """{row: {where: value}} from spec/values.csv beside report.json."""
    path = os.path.join(os.path.dirname(report_path), "spec", "values.csv")
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.reader(f))       # a "where" may hold a comma ("tt, sigma of 30 samples")
    if rows[0][:3] != ["row", "where", "value"]:
        sys.exit("results_table: %s: unexpected header %s" % (path, rows[0]))
    for row, where, value in (r[:3] for r in rows[1:]):
        out.setdefault(row, {})[where] = float(value)
    return out


def corner_rows(report_path, config, specs, own):
    values = corner_values(report_path)
    for s in specs:
        v = values.get(s["name"], {})
        cells = []
        for c in CORNERS:
            if c in v:
                cells.append("%.4g" % v[c])
            else:       # a row with `at`: "tt rsrc=0.5", ... each value at this corner
                at = sorted(((w.split(" ", 1)[1], x) for w, x in v.items() if w.startswith(c + " ") and "sample" not in w),
                            key=lambda a: [float(t) if re.fullmatch(r"[-+.0-9eE]+", t) else 0 for t in re.split(r"[=,]", a[0])[1:]])
                cells.append(" / ".join("%.4g (%s)" % (x, w) for w, x in at) if at else "-")
        samples = [x for w, x in v.items() if "sample" in w]
        cells.append("%.4g to %.4g (%d)" % (min(samples), max(samples), len(samples))
                     if samples else "-")
        name = s["name"] + (" (project)" if own else "")
        print("| %s | %s | %s | %s |" % (name, bound_of(s), " | ".join(cells),
                                        source(s["figure"], config)))


def rows(report_path, config, specs, own):
    with open(report_path) as f:
        rep = json.load(f)
    items = {i["name"]: i for i in rep["checks"]["spec"]["items"]}
    for s in specs:
        name = s["name"]
        bound = bound_of(s)
        corners = ", ".join(s.get("corners", ["tt", "ss_cold", "ff_hot"]))
        if s.get("samples"):
            corners += " + %d mismatch samples" % s["samples"]
        it = items.get(name)
        stretch = [n for n in rep["checks"]["spec"].get("notes", [])
                   if n.startswith("stretch row %s, " % name)]
        if it is None and stretch:
            m = re.match(r"stretch row \S+, (met|missed) on the \w+: (.*)$", stretch[0])
            if not m:
                sys.exit("results_table: unparsed note %r" % stretch[0])
            text, status = m.group(2), {"met": "met", "missed": "not met"}[m.group(1)]
        elif it is None:
            text, status = "not run", "not built"
        else:
            text = it["text"]
            status = {"pass": "met", "fail": "not met"}.get(it["status"], it["status"])
            if "no [[bench]]" in text:
                status, text = "not built", "-"
        text = re.sub(r";? ?see build/\S+", "", text).replace("|", "/")
        if own:
            name += " (project)"
        print("| %s | %s | %s | %s | %s | %s |"
              % (name, bound, text, corners, source(s["figure"], config), status))


def main():
    args = sys.argv[1:]
    per_corner = bool(args) and args[0] == "--corners"
    if per_corner:
        args = args[1:]
    if len(args) < 2:
        sys.exit(__doc__)
    run, reports = args[0], args[1:]
    if per_corner:
        print("| Row | Limit | tt | ss_cold | ff_hot | mismatch samples at tt | From |")
        print("|---|---|---|---|---|---|---|")
    else:
        print("| Row | Limit | Figure | Corners | From | Status |")
        print("|---|---|---|---|---|---|")
    table = corner_rows if per_corner else rows
    for rp in reports:
        config = os.path.basename(os.path.dirname(os.path.abspath(rp)))
        if config == "bulrush":
            table(rp, config, load("signoff/bulrush.limits.toml")["spec"], False)
            table(rp, config, load("signoff/bulrush.toml").get("spec", []), True)
        elif config in OWN_CONFIGS:
            table(rp, config, load("signoff/%s.toml" % config).get("spec", []), True)
        else:
            sys.exit("results_table: no configuration named %s in signoff/" % config)
    print()
    print("Figures from `%s` (%s)." % (run, ", ".join(reports)))


if __name__ == "__main__":
    main()

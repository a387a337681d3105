#!/usr/bin/env python3
"""Prints the README's table of results from the sign-off reports.

Usage: python3 scripts/results_table.py RUN-NAME build/signoff/bulrush/report.json \
           [build/signoff/bulrush_array/report.json]

One row for each row of the specification (signoff/bulrush.limits.toml), then the project's
own rows on its block benches (signoff/bulrush.toml), then the rows of the drawn array's own
configuration (signoff/bulrush_array.toml): its limit, the figure and where it was taken, the
source, and whether it is met. The README's table is this script's output, pasted with the
run's name.

Sources: the whole-converter benches and the kickback bench hold the extracted array (the
array's layout key in signoff/bulrush.toml) with the other cells as schematic transistors; the
comparator, bootstrap and switch benches hold one cell with bench-side loads; the array's own
row is on its extraction alone.
"""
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


def source(figure, config):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if config == "bulrush_array":
        return "extracted array alone"
    if bench in CONVERTER_BENCHES:
        return "transistors, extracted array"
    return "transistors (block bench)"


def rows(report_path, config, specs, own):
    with open(report_path) as f:
        rep = json.load(f)
    items = {i["name"]: i for i in rep["checks"]["spec"]["items"]}
    for s in specs:
        name = s["name"]
        unit = s.get("unit", "")
        bound = ("<= %g %s" % (s["max"], unit)) if "max" in s else (">= %g %s" % (s["min"], unit))
        if s.get("stretch"):
            bound += " (stretch)"
        corners = ", ".join(s.get("corners", ["tt", "ss_cold", "ff_hot"]))
        if s.get("samples"):
            corners += " + %d mismatch samples" % s["samples"]
        it = items.get(name)
        if it is None:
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
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    run, reports = sys.argv[1], sys.argv[2:]
    print("| Row | Limit | Figure | Corners | From | Status |")
    print("|---|---|---|---|---|---|")
    for rp in reports:
        config = os.path.basename(os.path.dirname(os.path.abspath(rp)))
        if config == "bulrush":
            rows(rp, config, load("signoff/bulrush.limits.toml")["spec"], False)
            rows(rp, config, load("signoff/bulrush.toml").get("spec", []), True)
        elif config == "bulrush_array":
            rows(rp, config, load("signoff/bulrush_array.toml").get("spec", []), True)
        else:
            sys.exit("results_table: no configuration named %s in signoff/" % config)
    print()
    print("Figures from `%s` (%s)." % (run, ", ".join(reports)))


if __name__ == "__main__":
    main()

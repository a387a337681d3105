#!/usr/bin/env python3
"""Prints the README's table of results from a sign-off report.

Usage: python3 scripts/results_table.py build/signoff/bulrush/report.json RUN-NAME

One row for each row of the specification (signoff/bulrush.limits.toml), then the project's
own rows on its block benches (signoff/bulrush.toml): its limit, the
figure and where it was taken, the source (transistor benches or the model), and whether it
is met. The README's table is this script's output, pasted with the run's name.
"""
import json
import re
import sys
import tomllib


def main():
    report, run = sys.argv[1], sys.argv[2]
    with open(report) as f:
        rep = json.load(f)
    with open("signoff/bulrush.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    with open("signoff/bulrush.toml", "rb") as f:
        own = tomllib.load(f).get("spec", [])
    for s in own:
        s["own"] = True
    items = {i["name"]: i for i in rep["checks"]["spec"]["items"]}
    print("| Row | Limit | Figure | Corners | From | Status |")
    print("|---|---|---|---|---|---|")
    for s in lim["spec"] + own:
        name = s["name"]
        unit = s.get("unit", "")
        bound = ("<= %g %s" % (s["max"], unit)) if "max" in s else (">= %g %s" % (s["min"], unit))
        if s.get("stretch"):
            bound += " (stretch)"
        src = "model" if s["figure"].startswith("model.") else (
            "logic" if s["figure"].split(".")[0] in ("logic", "reset", "flow") else "transistors (schematic)")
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
        if s.get("own"):
            name += " (project)"
        print("| %s | %s | %s | %s | %s | %s |" % (name, bound, text, corners, src, status))
    print()
    print("Figures from `%s` (%s)." % (run, report))


if __name__ == "__main__":
    main()

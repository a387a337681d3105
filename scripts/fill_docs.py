#!/usr/bin/env python3
"""Fills the generated tables of README.md and doc/datasheet.md from one sign-off run.

Usage: python3 scripts/fill_docs.py RUN-NAME BUILD   (BUILD: the run's build/signoff folder,
e.g. the clean clone's /tmp/ci/build/signoff)

Each generated block sits between a pair of markers, `<!-- generated: KIND -->` and
`<!-- end generated -->`, and is replaced whole by the output of the committed script that makes
it: `rows` (README: scripts/results_table.py), `corners` (datasheet: results_table.py --corners),
`model` (datasheet: scripts/model_table.py). Nothing outside the markers changes. A missing
report or a script that fails stops the fill with nothing written.
"""
import os
import re
import subprocess
import sys

CONFIGS = ("bulrush", "bulrush_array", "bulrush_comparator", "bulrush_bootstrap")
DOCS = ("README.md", "doc/datasheet.md")


def run(args):
    p = subprocess.run([sys.executable] + args, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit("fill_docs: %s failed: %s" % (" ".join(args), p.stderr.strip() or p.stdout.strip()))
    return p.stdout.rstrip("\n")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    name, build = sys.argv[1:]
    reports = [os.path.join(build, c, "report.json") for c in CONFIGS]
    for r in reports:
        if not os.path.isfile(r):
            sys.exit("fill_docs: missing %s" % r)
    blocks = {
        "rows": run(["scripts/results_table.py", name] + reports),
        "corners": run(["scripts/results_table.py", "--corners", name] + reports),
        "model": run(["scripts/model_table.py", name, os.path.join(build, "bulrush", "spec", "model")]),
    }
    # the run's folder named as the run names it, not by this machine's path
    prefix = os.path.abspath(build).rstrip("/")
    blocks = {k: v.replace(prefix, "build/signoff") for k, v in blocks.items()}
    texts = {}
    for doc in DOCS:
        text = open(doc).read()
        pat = re.compile(r"(<!-- generated: (\w+) -->\n).*?(<!-- end generated -->)", re.S)
        kinds = [m.group(2) for m in pat.finditer(text)]
        unknown = [k for k in kinds if k not in blocks]
        if unknown:
            sys.exit("fill_docs: %s: unknown block %s" % (doc, ", ".join(unknown)))
        texts[doc] = pat.sub(lambda m: m.group(1) + blocks[m.group(2)] + "\n" + m.group(3), text)
    for doc, text in texts.items():
        with open(doc, "w") as f:
            f.write(text)
        print("fill_docs: %s filled" % doc)


if __name__ == "__main__":
    main()

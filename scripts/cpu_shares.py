#!/usr/bin/env python3
"""CPU share of each bench in a signoff run, from its run folders (for the CI time note).

Each run of a deck or a command is one single-threaded process in its own folder, so its time
is the span from its command file (run.log.cmd, command.log.cmd, post.log.cmd) being written
to its last log being written. Sums these per bench (planted faults apart), largest first.

    python3 scripts/cpu_shares.py build/signoff/bulrush [build/signoff/bulrush_array ...]
"""
import collections
import os
import sys


def spans(top):
    """(bench, where, seconds) of every run below top: the folder layout is
    .../<bench>/<corner or sample>/ with the command file in it."""
    out = []
    for d, _, files in os.walk(top):
        starts = [f for f in files if f.endswith(".log.cmd") and f[:-4] in files]
        if not starts:
            continue
        t0 = min(os.path.getmtime(os.path.join(d, f)) for f in starts)
        t1 = max(os.path.getmtime(os.path.join(d, f[:-4])) for f in starts)
        rel = os.path.relpath(d, top).split(os.sep)
        bench, where = (rel[-2], rel[-1]) if len(rel) >= 2 else (rel[-1], "")
        fault = next((p for p in rel if p.startswith("fault")), None)
        out.append(((fault + ": " if fault else "") + bench, where, max(t1 - t0, 0.0)))
    return out


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    total = collections.Counter()
    runs = collections.Counter()
    for top in sys.argv[1:]:
        if not os.path.isdir(top):
            print("cpu_shares: no folder %s" % top)
            return 1
        for bench, _, s in spans(top):
            total[bench] += s
            runs[bench] += 1
    if not total:
        print("cpu_shares: no runs found")
        return 1
    whole = sum(total.values())
    print("| bench | runs | minutes | share |")
    print("|---|---|---|---|")
    for bench, s in total.most_common():
        print("| %s | %d | %.1f | %.0f %% |" % (bench, runs[bench], s / 60, 100 * s / whole))
    print("| all runs | %d | %.1f | |" % (sum(runs.values()), whole / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())

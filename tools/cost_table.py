#!/usr/bin/env python3
"""Prints the README's table of simulation cost from the ngspice logs of a sign-off run.

Usage: python3 tools/cost_table.py build/signoff/kaupass
Every deck prints `rusage all` after its analyses; a run folder is one corner, temperature,
code or sample of a bench."""
import os
import re
import sys

FIELDS = {"points": "Transient timepoints", "iterations": "Transient iterations", "seconds": "Total elapsed time \\(seconds\\)"}


def read_log(path):
    with open(path, errors="replace") as handle:
        text = handle.read()
    values = {}
    for key, label in FIELDS.items():
        found = re.findall(r"^%s = ([0-9.eE+-]+)" % label, text, re.M)
        if found:
            values[key] = float(found[-1])
    return values


def main(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit("no spec folder in %s" % folder)
    rows = []
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [name for name in sorted(os.listdir(bench_folder)) if os.path.isdir(os.path.join(bench_folder, name))]
        totals = {"points": 0.0, "iterations": 0.0, "seconds": 0.0}
        decks = 0
        for run in runs:
            for name in os.listdir(os.path.join(bench_folder, run)):
                if not name.endswith(".log") or name.startswith(("command", "post")):
                    continue
                values = read_log(os.path.join(bench_folder, run, name))
                if "seconds" not in values:
                    continue
                decks += 1
                for key in totals:
                    totals[key] += values.get(key, 0.0)
        rows.append((bench, len(runs), decks, totals))

    print("| bench | runs | decks | time points | Newton iterations | run minutes |")
    print("|---|---|---|---|---|---|")
    for bench, runs, decks, totals in rows:
        if decks == 0:
            print("| %s | %d | no ngspice deck | | | |" % (bench, runs))
            continue
        print("| %s | %d | %d | %d | %d | %.1f |" % (bench, runs, decks, totals["points"], totals["iterations"],
                                                  totals["seconds"] / 60))
    print("| total | %d | %d | %d | %d | %.1f |" % (
        sum(row[1] for row in rows), sum(row[2] for row in rows), sum(row[3]["points"] for row in rows),
        sum(row[3]["iterations"] for row in rows), sum(row[3]["seconds"] for row in rows) / 60))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])

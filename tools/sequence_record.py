#!/usr/bin/env python3
"""Writes the record of `make sequence` from the logs of its runs.

Usage: python3 tools/sequence_record.py RUNS RECORD CORNER..."""
import datetime
import glob
import os
import re
import sys

FIGURES = re.compile(r"^sequence (\w+)((?: \w+=[^ :]+)*): (.+)$")
DECK_FIELDS = {"points": r"^Transient timepoints = (\d+)", "iterations": r"^Transient iterations = (\d+)",
               "seconds": r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)"}

# label, figure, format
TABLE = [
    ("temperature (C)", "temp_c", "%.0f"),
    ("count at code 6, from an operating point", "op_count_6", "%.0f"),
    ("count at code 6, sequence", "seq_count_6", "%.0f"),
    ("difference at code 6 (row: -1 to 1)", "count_diff_6", "%+.0f"),
    ("count at code 25, from an operating point", "op_count_25", "%.0f"),
    ("count at code 25, sequence", "seq_count_25", "%.0f"),
    ("difference at code 25 (row: -1 to 1)", "count_diff_25", "%+.0f"),
    ("check code", "check_code", "%.0f"),
    ("check count, from an operating point", "op_count_check", "%.0f"),
    ("check count, sequence", "seq_count_check", "%.0f"),
    ("difference at the check code (row: -1 to 1)", "count_diff_check", "%+.0f"),
    ("stored code", "code", "%.0f"),
    ("check code from the sequence's own counts", "seq_check_code", "%.0f"),
    ("stored code from the sequence's own counts", "seq_code", "%.0f"),
    ("the same stored code", "same_code", None),
    ("code during the tone", "tone_code", "%.0f"),
    ("10 kHz tone at the buffer output, differential peak (mV)", "tone_out_mv", "%.2f"),
    ("its gain from the source (dB)", "tone_gain_db", "%+.3f"),
]


class RecordError(ValueError):
    pass


def read(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error)) from error


def figures_of(log, corner):
    """Figures of the one figure line that signoff sim printed for the corner."""
    text = read(log)
    found = [FIGURES.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match and match.group(1) == corner]
    if len(found) != 1:
        raise RecordError("%s: %d figure lines for %s, expected one" % (log, len(found), corner))
    _, at, values = found[0].groups()
    if not re.match(r"\w+=", values):
        raise RecordError("%s: no figures at %s: %s" % (log, corner, values))
    figures = {}
    for pair in values.split(", "):
        name, equals, value = pair.partition("=")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise RecordError("%s: %r is not a figure; the run says: %s" % (log, pair, values)) from error
        if not equals:
            raise RecordError("%s: %r is not a figure" % (log, pair))
    if "count_diff_6" not in figures:
        raise RecordError("%s: no count_diff_6 among the figures" % log)
    rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]
    if not rows:
        raise RecordError("%s: signoff sim printed no line on the rows" % log)
    return at.strip(), figures, rows


def deck_cost(folder):
    """Time points, Newton iterations and ngspice seconds of the sequence deck and of all decks."""
    logs = [path for path in glob.glob(os.path.join(folder, "spec", "sequence", "*", "*.log"))
            if not os.path.basename(path).startswith(("command", "post"))]
    total = {key: 0.0 for key in DECK_FIELDS}
    sequence = None
    for path in logs:
        text = read(path)
        values = {}
        for key, pattern in DECK_FIELDS.items():
            found = re.findall(pattern, text, re.M)
            if not found:
                raise RecordError("%s has no %s" % (path, key))
            values[key] = float(found[-1])
            total[key] += values[key]
        if os.path.basename(path) == "sequence.log":
            sequence = values
    if sequence is None:
        raise RecordError("no log of the sequence deck under %s" % folder)
    return sequence, total, len(logs)


def cell(figures, name, form):
    if name not in figures:
        return "no figure"
    if form is None:
        return "yes" if figures[name] == 1 else "no"
    return form % figures[name]


def tree_of(runs):
    """Commit, changed files and day of a run folder's tree.txt."""
    path = os.path.join(runs, "tree.txt")
    tree = read(path).splitlines()
    if not tree or not re.fullmatch(r"[0-9a-f]{7,40}", tree[0].strip()):
        raise RecordError("%s does not begin with a commit" % path)
    day = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return tree[0].strip(), [line for line in tree[1:] if line.strip()], day


def main(runs, record, *corners):
    commit, changed, day = tree_of(runs)

    if not corners:
        raise RecordError("no corner given")
    results = {}
    for corner in corners:
        at, figures, rows = figures_of(os.path.join(runs, corner + ".log"), corner)
        seconds = read(os.path.join(runs, corner + ".seconds")).strip()
        if not seconds.isdigit():
            raise RecordError("%s.seconds holds %r, not a whole number of seconds" % (corner, seconds))
        sequence, total, decks = deck_cost(os.path.join(runs, corner))
        results[corner] = (at, figures, rows, int(seconds), sequence, total, decks)
    ats = {results[corner][0] for corner in corners}
    if len(ats) != 1:
        raise RecordError("the corners ran with different parameters: %s" % ", ".join(sorted(ats)))
    at = ats.pop()

    lines = [
        "# Tester sequence",
        "",
        "Every count of the trim bench starts from its own operating point. On the tester the counts follow "
        "each other in one power-up, with the code changed while tm is low and 100 us of wait before each "
        "count (datasheet, Test mode), and the filter carries the input signal once tm has fallen. This run "
        "simulates that whole sequence in one transient and compares its counts with counts started from an "
        "operating point (design review, Review of the drawn filter, R25).",
        "",
        "## Bench",
        "",
        "`benches/sequence.py` first counts at codes 6 and 25 and at the check code as the trim bench does, "
        "each in its own transient settled from the operating point, and takes the stored code by the tester "
        "procedure. It then runs one transient from the supply ramp:",
        "",
        "- power-up for 80 us, then tm, the kick and the count at code 6",
        "- code 25 set with tm low, 100 us of wait, and the count at code 25",
        "- the check code set with tm low, 100 us of wait (even where the code stays), and the check count",
        "- tm low 1 us after each count window",
        "- a 10 kHz tone of 200 mVpp differential at the source, through 10 kohm a side, from 1 us after tm "
        "falls, at the stored code (set with the tone if the check moved it), recorded over one period after "
        "100 us of settling",
        "- the ADC load of the benches (`benches/adc_load.spice`) sampling at 1 MS/s from 10 us before the record",
        "",
        "The windows are those of the trim bench. The 16 MHz clock is the smooth tester clock with 2 ns edges, "
        "gated around each window, and the run steps at most 20 ns. The check code of the transient is the one "
        "the counts from an operating point chose, because a tester cannot know it before the first two counts. "
        "The stored code is also taken from the transient's own counts, and the record says whether it is the "
        "same. Every frame is decoded and checked against the count that the osc and clk waveforms give, and a "
        "missing frame or a count off by more than one stops the bench. Every deck runs at the corner's own "
        "temperature, the counts from an operating point too.",
        "",
        "## Command",
        "",
        "    make sequence",
        "",
        "The target runs `signoff sim runs/sequence.toml sequence --corner C` for each corner in parallel, "
        "each in its own folder under build/sequence, and writes this record by `tools/sequence_record.py`. "
        "runs/sequence.toml holds the three corners of the limits file, the drawn `ota` and `capbank` "
        "extracted as in the sign-off configuration, and three rows that hold each count difference "
        "within one count.",
        "",
    ]
    run = "It ran on commit %s on %s" % (commit, day)
    if at:
        run += (", with %s, so the transient held only that many counts of the sequence before the tone, which "
                "ran at the last code counted, and no stored code was taken" % at)
    if changed:
        run += ". The work tree differed from that commit in %s" % ", ".join("`%s`" % line.split()[-1] for line in changed)
    lines += [run + ".", ""]

    lines += ["## Results", "", "| figure | %s |" % " | ".join(corners), "|---|%s" % ("---|" * len(corners))]
    for label, name, form in TABLE:
        if all(name not in results[corner][1] for corner in corners):
            continue
        lines.append("| %s | %s |" % (label, " | ".join(cell(results[corner][1], name, form) for corner in corners)))
    lines += [
        "| time points of the sequence deck | %s |" % " | ".join("%d" % results[c][4]["points"] for c in corners),
        "| Newton iterations of the sequence deck | %s |" % " | ".join("%d" % results[c][4]["iterations"] for c in corners),
        "| ngspice minutes of the sequence deck | %s |" % " | ".join("%.1f" % (results[c][4]["seconds"] / 60) for c in corners),
        "| decks of the run | %s |" % " | ".join("%d" % results[c][6] for c in corners),
        "| ngspice minutes of all its decks | %s |" % " | ".join("%.1f" % (results[c][5]["seconds"] / 60) for c in corners),
        "| run time, minutes | %s |" % " | ".join("%.1f" % (results[c][3] / 60) for c in corners),
        "",
    ]

    lines += ["signoff sim printed these lines on the rows:", ""]
    lines += ["- %s: %s" % (corner, row) for corner in corners for row in results[corner][2]]
    lines.append("")

    with open(record, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        raise SystemExit("sequence_record: %s" % error)

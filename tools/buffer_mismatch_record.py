#!/usr/bin/env python3
"""Writes the record of `make buffer-mismatch` from the run folders of its corners.

Usage: python3 tools/buffer_mismatch_record.py RUNS RECORD CORNER..."""
import os
import re
import statistics
import sys
import tomllib

from sequence_record import RecordError, read, tree_of

CONFIG = "runs/buffer_mismatch.toml"
LIMIT_DBC = -40.0
FIGURES = {"thd_dbc": "post.log", "hd2_dbc": "post.log", "offset_mv": "run.log", "out_cm_mv": "run.log"}


def figures_of(folder):
    figures = {}
    for name, log in FIGURES.items():
        found = re.findall(r"^%s = (\S+)$" % name, read(os.path.join(folder, log)), re.M)
        if len(found) != 1:
            raise RecordError("%s: %d values of %s, expected one" % (os.path.join(folder, log), len(found), name))
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise RecordError("%s: %s = %r is not a figure" % (folder, name, found[0])) from error
    return figures


def corner_runs(runs, corner, samples):
    base = os.path.join(runs, "runs", "spec", "buffer_thd")
    nominal = figures_of(os.path.join(base, corner))
    drawn = [figures_of(os.path.join(base, "%s_sample_%d" % (corner, index))) for index in range(1, samples + 1)]
    extra = [name for name in os.listdir(base) if re.fullmatch(r"%s_sample_(\d+)" % re.escape(corner), name)
             and int(name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise RecordError("%s has more samples than the %d of %s: %s" % (base, samples, CONFIG, ", ".join(extra)))
    return nominal, drawn


def describe(corner):
    parts = [corner["process"], "%g V" % corner["vdd"], "%g C" % corner["temp"]]
    if "res" in corner:
        parts.append("res and cap %s" % corner["res"])
    return ", ".join(parts)


def span(values, form):
    return (form + " to " + form) % (min(values), max(values))


def main(runs, record, *names):
    commit, changed, day = tree_of(runs)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = [spec for spec in config["spec"] if spec["figure"] == "buffer_thd.thd_dbc" and "samples" in spec]
    if len(rows) != 1:
        raise RecordError("%s has no single buffer_thd row with samples" % CONFIG)
    samples = rows[0]["samples"]
    if not names:
        raise RecordError("no corner given")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise RecordError("corners not in %s: %s" % (CONFIG, ", ".join(unknown)))

    lines = [
        "# Buffer over mismatch",
        "",
        "Each DDA pair of the buffer carries the whole differential swing, so any current mismatch of the first "
        "stage, which the two pairs must balance, is taken on their curved transfer and comes out as a second "
        "harmonic. This record holds the buffer alone over fixed-seed mismatch samples at the cold corners, "
        "where the pairs curve most, with tt and the hot corners beside them.",
        "",
        "## Bench",
        "",
        "`benches/buffer_thd.sp` wires the buffer as in the top level: its current and vcm from the `bias` cell, "
        "the comparator on its outputs with tm low, and the ADC network of `benches/adc_load.spice` sampling at "
        "1 MS/s. A clean 10 kHz tone of 200 mVpp differential drives node B at vdd/2. THD is taken from 100 "
        "held samples, one period of the tone, by `benches/buffer_thd_post.py`. The output offset is read at the "
        "settled operating point before the tone starts. Every device of the bias cell, the buffer and the "
        "comparator carries its mismatch.",
        "",
        "## Command",
        "",
        "    make buffer-mismatch",
        "",
        "The target runs `signoff sim %s buffer_thd` at the corners below, nominal and %d samples each, in "
        "build/buffer-mismatch, and writes this record by `tools/buffer_mismatch_record.py`." % (CONFIG, samples),
        "",
    ]
    run = "It ran on commit %s on %s" % (commit, day)
    if changed:
        run += ". The work tree differed from that commit in %s" % ", ".join("`%s`" % line.split()[-1] for line in changed)
    lines += [run + ".", ""]

    lines += [
        "## Results",
        "",
        "| corner | conditions | THD nominal (dBc) | THD over the samples (dBc) | median | samples above %g dBc "
        "| output offset (mV) | output common mode against vcm (mV) |" % LIMIT_DBC,
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        nominal, drawn = corner_runs(runs, name, samples)
        thd = [figures["thd_dbc"] for figures in drawn]
        lines.append("| %s | %s | %.1f | %s | %.1f | %d of %d | %s | %s |" % (
            name, describe(corners[name]), nominal["thd_dbc"], span(thd, "%.1f"), statistics.median(thd),
            sum(value > LIMIT_DBC for value in thd), samples, span([f["offset_mv"] for f in drawn], "%.1f"),
            span([f["out_cm_mv"] for f in drawn], "%.1f")))
    lines += ["", "The output offset and common mode columns span the samples.", ""]

    with open(record, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit("buffer_mismatch_record: %s" % error)

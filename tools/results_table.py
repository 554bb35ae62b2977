#!/usr/bin/env python3
"""Prints the README's table of results from the run folders of a whole sign-off.

Usage: python3 tools/results_table.py build/signoff/kaupass"""
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

# label, limit, bench, figure, run folder pattern with {corner}, format
ROWS = [
    ("trimmed code at 27 C", "", "trim", "code", "{corner}_temp_27", "%d"),
    ("f3db at 27 C (kHz)", "95 to 105", "trim", "f3db_khz", "{corner}_temp_27", "%.2f"),
    ("f3db at -40 C with the 27 C code (kHz)", "85 to 115", "trim", "f3db_cold_khz", "{corner}_temp_27", "%.2f"),
    ("f3db at 125 C with the 27 C code (kHz)", "85 to 115", "trim", "f3db_hot_khz", "{corner}_temp_27", "%.2f"),
    ("attenuation at 500 kHz, 27 C (dB)", "at least 30", "trim", "atten_500k_db", "{corner}_temp_27", "%.1f"),
    ("attenuation at 500 kHz, -40 C (dB)", "at least 30", "trim", "atten_500k_cold_db", "{corner}_temp_27", "%.1f"),
    ("attenuation at 500 kHz, 125 C (dB)", "at least 30", "trim", "atten_500k_hot_db", "{corner}_temp_27", "%.1f"),
    ("output noise, 27 C (uVrms)", "at most 120", "trim", "noise_uvrms", "{corner}_temp_27", "%.1f"),
    ("output noise, -40 C (uVrms)", "at most 120", "trim", "noise_cold_uvrms", "{corner}_temp_27", "%.1f"),
    ("output noise, 125 C (uVrms)", "at most 120", "trim", "noise_hot_uvrms", "{corner}_temp_27", "%.1f"),
    ("pole error, 27 C (%)", "at most 2", "trim", "pole_error_pct", "{corner}_temp_27", "%.2f"),
    ("pole error, -40 C (%)", "at most 2", "trim", "pole_error_cold_pct", "{corner}_temp_27", "%.2f"),
    ("pole error, 125 C (%)", "at most 2", "trim", "pole_error_hot_pct", "{corner}_temp_27", "%.2f"),
    ("test-mode ring growth over the count, 27 C", "1 to 1.5", "trim", "ring_growth", "{corner}_temp_27", "%.2f"),
    ("THD, code 0 (dBc)", "at most -40", "thd", "thd_dbc", "{corner}_code_0", "%.1f"),
    ("THD, code 31 (dBc)", "at most -40", "thd", "thd_dbc", "{corner}_code_31", "%.1f"),
    ("passband gain at 10 kHz, held samples (dB)", "-0.5 to 0.5", "function", "gain_10k_db", "{corner}", "%.3f"),
    ("500 kHz rejection, whole chain (dB)", "at least 30", "function", "rejection_500k_db", "{corner}", "%.1f"),
    ("10 kHz gain change under a 500 kHz tone (dB)", "-0.5 to 0.5", "function", "compression_10k_db", "{corner}", "%.2f"),
    ("10 kHz THD with a 500 kHz tone (dBc)", "at most -40", "function", "thd_two_tone_dbc", "{corner}", "%.1f"),
    ("supply current (uA)", "at most 700", "idd", "idd_ua", "{corner}", "%.1f"),
    ("buffer differential phase margin (deg)", "at least 60", "stability", "pm_buffer_dm_deg", "{corner}", "%.1f"),
    ("buffer common-mode phase margin (deg)", "at least 45", "stability", "pm_buffer_cm_deg", "{corner}", "%.1f"),
    ("core common-mode phase margin (deg)", "at least 45", "stability", "pm_core_cm_deg", "{corner}", "%.1f"),
    ("beta-multiplier current after a 10 us ramp (uA)", "at least 1", "startup", "iref_fast_ua", "{corner}", "%.2f"),
    ("beta-multiplier current after a 1 ms ramp (uA)", "at least 1", "startup", "iref_slow_ua", "{corner}", "%.2f"),
    ("ota HD3, code 0 (dBc)", "at most -47", "ota", "hd3_dbc", "{corner}", "%.1f"),
    ("ota second pole (MHz)", "at least 40", "ota", "p2_mhz", "{corner}", "%.1f"),
    ("ota DC gain (dB)", "at least 60", "ota", "gain_db", "{corner}", "%.1f"),
    ("ota excess phase at 92.7 kHz (deg)", "-0.15 to 0.15", "ota", "excess_phase_deg", "{corner}", "%.3f"),
    ("ota Gm against (30 + code) (%)", "at most 1", "ota", "gm_code_err_pct", "{corner}", "%.2f"),
    ("model's trimmed code", "", "model", "code", "{corner}", "%d"),
    ("model filter f3db at that code (kHz)", "", "model", "f3db_khz", "{corner}", "%.2f"),
    ("transistor filter f3db at that code (kHz)", "", "model", "f3db_transistor_khz", "{corner}", "%.2f"),
    ("model f3db error (%)", "at most 3", "model", "f3db_error_pct", "{corner}", "%.2f"),
]


def figures(folder):
    """Every 'name = value' line that a run printed, from its command, post or deck log."""
    found = {}
    for name in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if match:
                    found[match.group(1).lower()] = float(match.group(2))
    return found


def netlist(folder):
    """Whether the run simulated ota and capbank extracted: an extracted cell carries capacitor
    lines from Magic, which the xschem netlists of these two cells have none of."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return "no netlist"
    with open(path, errors="replace") as handle:
        text = handle.read()
    kinds = []
    for cell in ("ota", "capbank"):
        body = re.search(r"^\.subckt %s .*?^\.ends" % cell, text, re.M | re.S | re.I)
        if body is None:
            continue
        extracted = any(line[:1] in "Cc" for line in body.group(0).splitlines())
        kinds.append("%s %s" % (cell, "extracted" if extracted else "schematic"))
    return ", ".join(kinds) if kinds else "neither cell"


def main(root):
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise SystemExit("no spec folder in %s" % root)
    print("| row | limit | %s | simulated with |" % " | ".join(CORNERS))
    print("|---|---|%s---|" % ("---|" * len(CORNERS)))
    for label, limit, bench, figure, pattern, form in ROWS:
        cells, kinds = [], set()
        for corner in CORNERS:
            folder = os.path.join(spec, bench, pattern.format(corner=corner))
            value = figures(folder).get(figure) if os.path.isdir(folder) else None
            cells.append(form % value if value is not None else "no figure")
            if value is not None:
                kinds.add(netlist(folder))
        kind = kinds.pop() if len(kinds) == 1 else "; ".join(sorted(kinds)) or "no run"
        print("| %s | %s | %s | %s |" % (label, limit, " | ".join(cells), kind))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])

#!/usr/bin/env python3
"""Phase margins of the buffer's differential and common-mode loops and of the common-mode loops of
the two integrator nodes."""
import os
import re
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
from kaupass import loop
from kaupass.measure import MeasureError

CODES = (31, 0)
NODES = ("a", "b")
INJECTED = 1.0  # AC magnitude of every injection source, in V or A
CORE_SWEEP = "ac dec 40 10 1e9"

# The dominant pole of node A lies near 1 kHz at code 0 (-39 degrees there at tt), so the core loops
# have their sign checked at 10 Hz. Every loop still reports its phase at 1 kHz.
CORE_CHECK_HZ = 10
SENSE_PORTS = ("outp_sense", "outn_sense")


# OTA WITH ITS COMMON-MODE SENSE GATES ON PORTS OF THEIR OWN

def _logical_lines(lines):
    """Physical lines grouped by SPICE continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _is_mos(tokens):
    """A MOS instance, given as an M element or as a kit device called with four terminals."""
    name = tokens[0].lower()
    if name.startswith("m"):
        return len(tokens) >= 6
    if not name.startswith("x"):
        return False
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    return len(nodes) == 5 and re.search(r"[np]fet", nodes[-1].lower()) is not None


def cmbreak(text, name="ota", copy="ota_cmbreak"):
    """The subcircuit `name` from a netlist, as `copy` with two more ports (outp_sense, outn_sense) that
    take the gates of every MOS device whose gate was outp or outn. Exactly one such device must sit
    on each output."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise bench.BenchError("found %d subcircuits named %s, not one" % (len(starts), name))
    end = next((index for index in range(starts[0] + 1, len(lines))
                if lines[index].lower().startswith((".ends", ".subckt"))), None)
    if end is None or lines[end].lower().startswith(".subckt"):
        raise bench.BenchError("subcircuit %s has no .ends of its own" % name)

    groups = _logical_lines(lines[starts[0]:end])
    header = " ".join(line.lstrip("+") for line in groups[0]).split()
    ports = [token.lower() for token in header[2:] if "=" not in token]
    for port in ("outp", "outn"):
        if port not in ports:
            raise bench.BenchError("subcircuit %s has no port %s" % (name, port))
    for port in SENSE_PORTS:
        if port in ports:
            raise bench.BenchError("subcircuit %s already has a port %s" % (name, port))

    body = ["* %s with the gates on outp and outn moved to %s and %s" % ((name,) + SENSE_PORTS),
            " ".join([".subckt", copy] + header[2:] + list(SENSE_PORTS))]
    moved = {"outp": [], "outn": []}
    for group in groups[1:]:
        tokens = " ".join(line.lstrip("+") for line in group).split()
        if tokens and _is_mos(tokens) and tokens[2].lower() in moved:
            moved[tokens[2].lower()].append(tokens[0])
            tokens[2] = tokens[2].lower() + "_sense"
            body.append(" ".join(tokens))
        else:
            body.extend(group)
    for port, devices in moved.items():
        if len(devices) != 1:
            raise bench.BenchError("%d MOS gates on %s in %s (%s), not one"
                                   % (len(devices), port, name, " ".join(devices) or "none"))
    body.append(".ends %s" % copy)
    return "\n".join(body) + "\n", {port: devices[0] for port, devices in moved.items()}


# DECK

def buffer_lines():
    return [
        "* BUFFER DIFFERENTIAL LOOP",
        "* The feedback pair of the DDA is wired inside the cell, so no series point of either buffer",
        "* loop can be reached. The input pair is an exact copy of the feedback pair and the vcm side of",
        "* the sense pairs a copy of the output side, so each closed-loop response is H = T/(1+T).",
        "Vmid vmid 0 {vdd/2}",
        "Vtrack phi 0 {vdd}",
        "Vhold phib 0 0",
        "Vreset reset 0 0",
        "Vtm tm 0 0",  # comparator coupling capacitors on vss through the hold switches, the heavier load
        "xbias1 code4 code3 code2 code1 code0 bn1 bp1 cn1 cp1 vcm1 ib1 icmp1 vdd 0 bias",
        "Vip inp vcm1 dc 0 ac 0.5",
        "Vin inn vcm1 dc 0 ac 0.5 180",
        "x1 inp inn outp outn vcm1 ib1 vdd 0 buffer",
        "xap outp topp phi phib reset vmid vdd 0 adc_side",
        "xan outn topn phi phib reset vmid vdd 0 adc_side",
        "x3 outp outn square1 tm icmp1 vdd 0 comparator",
        "",
        "* BUFFER COMMON-MODE LOOP",
        "xbias2 code4 code3 code2 code1 code0 bn2b bp2b cn2b cp2b vcm2r ib2 icmp2 vdd 0 bias",
        "Vcm2 vcm2 vcm2r dc 0 ac 1",
        "Vcp cinp vcm2r 0",
        "Vcn cinn vcm2r 0",
        "x2 cinp cinn coutp coutn vcm2 ib2 vdd 0 buffer",
        "xbp coutp ctopp phi phib reset vmid vdd 0 adc_side",
        "xbn coutn ctopn phi phib reset vmid vdd 0 adc_side",
        "x4 coutp coutn square2 tm icmp2 vdd 0 comparator",
    ]


# Node nets and their sense nets, positive side first
NETS = {"a": (("ap", "aps"), ("an", "ans")), "b": (("bp2", "bps"), ("bn2", "bns"))}


def injection_lines(node):
    """Series voltage and shunt current injection on both sides of one node, all at 0 until altered."""
    lines = []
    for side, (driver, sense) in zip("pn", NETS[node]):
        lines += ["Vinj%s%s %s %s dc 0 ac 0" % (node, side, driver, sense),
                  "Iinj%s%s 0 %s dc 0 ac 0" % (node, side, driver)]
    return lines


def ota(name, inputs, outputs, sense=None):
    pins = "%s %s code4 code3 code2 code1 code0 vss vcm bn bp cn cp vdd vss" % (inputs, outputs)
    if sense is None:
        return "%s %s ota" % (name, pins)
    return "%s %s %s ota_cmbreak" % (name, pins, sense)


def core_lines():
    return [
        "* CORE COMMON-MODE LOOPS",
        "* The cells that drive a node sense it on ports of their own, each joined to the node through a",
        "* voltage source in series and fed by a current source, one of each on either side. A node's",
        "* loop is opened only by the AC magnitude of its sources, so it stays closed while the other",
        "* node is measured.",
        "vss vss 0 0",
    ] + ["vc%d code%d 0 {vdd}" % (bit, bit) for bit in range(4, -1, -1)] + [
        "xbias code4 code3 code2 code1 code0 bn bp cn cp vcm ibuf icmp vdd vss bias",
        "vibuf vdd ibuf 0",
        "vicmp vdd icmp 0",
        "",
        "* NODE A, DRIVEN BY G_IN AND G_FB, SENSED BY G_FWD",
        ota("xgin", "vcm vcm", "ap an", "aps ans"),
        ota("xgfb", "vcm vcm", "an ap", "ans aps"),
        ota("xgfwd", "ap an", "afp afn"),
        "cafp afp afn 6p",
    ] + injection_lines("a") + [
        "",
        "* NODE B, DRIVEN BY G_FWD AND G_D, SENSED BY G_FB AND G_D",
        ota("xgf2", "vcm vcm", "bp2 bn2", "bps bns"),
        ota("xgd", "bn2 bp2", "bp2 bn2", "bps bns"),
        ota("xsfb", "bn2 bp2", "sfp sfn"),
        "csfp sfp sfn 10p",
        "",
        "* The feed-in side returns to a source of its own at vdd/2, 10 kohm a side, as on the tester.",
        "* Returned to vcm instead, node B reached the DDA reference gates through CX and the 1.2 Mohm",
        "* divider of vcm, which put a pole in the right half-plane into node B's opened loop.",
        "vsrc srccm 0 {vdd/2}",
        "rsrc xin srccm 5k",
    ] + injection_lines("b") + [
        "",
        "* The capacitor bank carries both nodes, with the two feed-in sides joined at the source.",
        "xcap ap an bp2 bn2 xin xin vss capbank",
    ]


def core_control(code):
    lines = ["let lev = $vsup*(%d/31)" % code]
    lines += ["alter vc%d dc = $&lev" % bit for bit in range(4, -1, -1)]
    for node in NODES:
        (positive, positive_sense), (negative, negative_sense) = NETS[node]
        voltage = ["vinj%s%s" % (node, side) for side in "pn"]
        current = ["iinj%s%s" % (node, side) for side in "pn"]
        lines += ["alter %s acmag = %g" % (source, INJECTED) for source in voltage]
        lines += [
            CORE_SWEEP,
            "let vx = (v(%s)+v(%s))/2" % (positive, negative),
            "let vy = (v(%s)+v(%s))/2" % (positive_sense, negative_sense),
            "wrdata core_%s_voltage_%d.txt vx vy" % (node, code),
            "destroy",
        ]
        lines += ["alter %s acmag = 0" % source for source in voltage]
        lines += ["alter %s acmag = %g" % (source, INJECTED) for source in current]
        lines += [
            CORE_SWEEP,
            "let ixy = (i(%s)+i(%s))/2" % tuple(voltage),
            "wrdata core_%s_current_%d.txt ixy" % (node, code),
            "destroy",
        ]
        lines += ["alter %s acmag = 0" % source for source in current]
    return lines


def write_deck(corner, subcircuit):
    path = os.path.join(corner.folder, "stability.sp")
    cmbreak_path = os.path.join(corner.folder, "ota_cmbreak.spice")
    with open(cmbreak_path, "w") as handle:
        handle.write(subcircuit)
    saves = ["v(vdd)", "v(outp)", "v(outn)", "v(coutp)", "v(coutn)"]
    for node in NODES:
        for side, (driver, sense) in zip("pn", NETS[node]):
            saves += ["v(%s)" % driver, "v(%s)" % sense, "i(vinj%s%s)" % (node, side)]
    lines = [
        "* kaupass stability bench, %s" % corner.name,
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".include %s" % cmbreak_path,
        ".include %s" % os.path.join(bench.ROOT, "benches", "adc_load.spice"),
        "",
        "Vdd vdd 0 {vdd}",
    ] + buffer_lines() + [""] + core_lines() + [
        "",
        ".save %s" % " ".join(saves),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* BUFFER LOOPS",
        "ac dec 50 100 1g",
        "let h_dm = v(outp)-v(outn)",
        "let h_cm = (v(coutp)+v(coutn))/2",
        "wrdata buffer_loops.txt h_dm h_cm",
        "destroy",
        "",
        "* CORE LOOPS AT CODES %s" % " AND ".join(str(code) for code in CODES),
        "op",
        "let vs = v(vdd)",
        'set vsup = "$&vs"',
        "destroy",
    ]
    for code in CODES:
        lines += core_control(code)
    lines += ["rusage all", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


# MARGINS

def return_ratio(voltage_path, current_path):
    """Frequency and return ratio of one core loop from its voltage and current injection runs."""
    freq, voltage = loop.read_wrdata(voltage_path, ["vx", "vy"])
    current_freq, current = loop.read_wrdata(current_path, ["ixy"])
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq, rtol=1e-9, atol=0):
        raise bench.BenchError("%s and %s have different frequencies" % (voltage_path, current_path))
    tv = loop.voltage_ratio(voltage["vx"], voltage["vy"])
    ti = loop.current_ratio(INJECTED, current["ixy"])
    return freq, loop.double_injection(tv, ti)


def loops(folder):
    freq, buffer = loop.read_wrdata(os.path.join(folder, "buffer_loops.txt"), ["h_dm", "h_cm"])
    found = {"buffer_dm": (freq, loop.loop_gain(buffer["h_dm"])),
             "buffer_cm": (freq, loop.loop_gain(buffer["h_cm"]))}
    for code in CODES:
        for node in NODES:
            found["core_%s_code%d" % (node, code)] = return_ratio(
                os.path.join(folder, "core_%s_voltage_%d.txt" % (node, code)),
                os.path.join(folder, "core_%s_current_%d.txt" % (node, code)))
    return found


def main():
    corner = bench.Corner()
    try:
        with open(corner.netlist) as handle:
            netlist = handle.read()
    except OSError as error:
        raise bench.BenchError("cannot read the netlist: %s" % error) from error
    subcircuit, moved = cmbreak(netlist)
    print("sense devices moved: outp %s, outn %s" % (moved["outp"], moved["outn"]), file=sys.stderr)
    bench.run(corner, write_deck(corner, subcircuit))

    # Every loop is measured before any fails the run, so that the log names them all
    margins, errors = {}, []
    for name, (freq, gain) in loops(corner.folder).items():
        check_hz = CORE_CHECK_HZ if name.startswith("core_") else loop.CHECK_HZ
        try:
            margins[name] = loop.phase_margin(freq, gain, check_hz=check_hz)
            phase_1k = loop.phase_at(freq, gain, 1e3)
        except MeasureError as error:
            errors.append("%s: %s" % (name, error))
            continue
        print("pm_%s_deg = %.6g" % (name, margins[name].margin_deg))
        print("fu_%s_mhz = %.6g" % (name, margins[name].unity_hz / 1e6))
        print("phase_1k_%s_deg = %.4g" % (name, phase_1k))
    if errors:
        raise bench.BenchError("; ".join(errors))

    _, core = loop.worst({name: margin for name, margin in margins.items() if name.startswith("core_")})
    print("pm_core_cm_deg = %.6g" % core.margin_deg)


if __name__ == "__main__":
    bench.run_bench(main, "stability")

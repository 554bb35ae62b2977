import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from schgen import Cell
from core_devices import RES_WIDTH, TAIL_WIDTH, resistor_segments, tail_stack

PINS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
        ("code4", "in"), ("code3", "in"), ("code2", "in"), ("code1", "in"), ("code0", "in"),
        ("tsel", "in"), ("vcm", "in"), ("bn", "in"), ("bp", "in"), ("cn", "in"), ("cp", "in"),
        ("vdd", "inout"), ("vss", "inout")]

# SIZES
INPUT_WIDTH = 0.63     # lvt width per unit of slice current at INPUT_LENGTH
INPUT_LENGTH = 1.0
UNIT_OHMS = 3.74e6     # one unit of slice current, same gm*Rs/2 as before the 1.5x current scaling
SINK_WIDTH = 3.0
SINK_LENGTH = 16.0
SINK_STACK = 3
SHARE_WIDTH = 1.26
SHARE_LENGTH = 2.0
CASCODE_WIDTH = 12.0
CASCODE_LENGTH = 1.0
MAIN_SWITCH_WIDTH = 6.0  # its on-resistance with the main gate load set the second pole at ss, -40 C
SEGMENT_LENGTH = 40.0    # unit segment of every degeneration resistor, as drawn

# name, units of output Gm, units of slice current, gate pair, tail gate, length, devices per side,
# resistor scale (narrow lvt devices run at a higher inversion level, so their slices need less resistance)
SLICES = [
    ("base", 29.6, 29.6, ("gp", "gn"), "bn", INPUT_LENGTH, 1, 1.028),
    ("test", 0.4, 1.6, ("inp", "inn"), "bn", 2.5, 4, 1.0),
    ("bit0", 1, 4, ("gp", "gn"), "tg0", INPUT_LENGTH, 4, 0.957),
    ("bit1", 2, 4, ("gp", "gn"), "tg1", INPUT_LENGTH, 2, 0.963),
    ("bit2", 4, 8, ("gp", "gn"), "tg2", INPUT_LENGTH, 2, 0.975),
    ("bit3", 8, 8, ("gp", "gn"), "tg3", INPUT_LENGTH, 1, 1.003),
    ("bit4", 16, 16, ("gp", "gn"), "tg4", INPUT_LENGTH, 1, 1.01),
]






def sink_stack(cell, name, drain, gate, why):
    nets = [drain] + ["%s_%d" % (name.lower(), index) for index in range(1, SINK_STACK)] + ["vss"]
    for index in range(SINK_STACK):
        cell.nfet(name if index == 0 else "%s%s" % (name, "ABCDEFGH"[index]), d=nets[index], g=gate,
                  s=nets[index + 1], b="vss", w=SINK_WIDTH, l=SINK_LENGTH,
                  why=why if index == 0 else "lower part of the sink stack")


here = os.path.dirname(os.path.abspath(__file__))
cell = Cell("ota", PINS, here)

# INPUT SLICES
for name, gm_units, units, (gate_p, gate_n), tail_gate, length, split, scale in SLICES:
    width = round(units * INPUT_WIDTH * length / INPUT_LENGTH / split, 3)
    label = "%s, %g units of current" % (name, units)
    for side, gate, drain in (("P", gate_p, "foldn"), ("N", gate_n, "foldp")):
        source = "s%s%s" % (name, side.lower())
        cell.nfet("MI%s%s" % (name.upper(), side), d=drain, g=gate, s=source, b="vss",
                  w=width, l=length, model="nfet_01v8_lvt",
                  why="%s, %g units of Gm to the fold" % (label, gm_units))
        for index in range(1, split):
            cell.nfet("MJ%s%s%d" % (name.upper(), side, index), d="dump", g=gate, s=source, b="vss",
                      w=width, l=length, model="nfet_01v8_lvt",
                      why="same width as the fold device so the split holds")
        tail_stack(cell, "MT%s%s" % (name.upper(), side), source, tail_gate, round(units * TAIL_WIDTH, 3),
                   "split tail, %g units, long stack for a low gm per unit of current" % units)
    ohms = UNIT_OHMS * scale / units
    segments = resistor_segments(ohms, SEGMENT_LENGTH)
    nets = ["s%sp" % name] + ["rd%s_%d" % (name, index) for index in range(1, len(segments))] + ["s%sn" % name]
    for index, length in enumerate(segments):
        cell.res("RD%s%d" % (name.upper(), index), p=nets[index], m=nets[index + 1], b="vss",
                 w=RES_WIDTH, l=length,
                 why="degeneration %.0f kohm, scaled to the slice current" % (ohms / 1e3) if index == 0
                 else "segment of the degeneration resistor")

# DUMP RETURN
cell.pfet("MDUMP", d="dump", g="dump", s="vdd", b="vdd", w=6, l=0.5, model="pfet_01v8_lvt",
          why="diode holds the dump drains near the fold voltage, scaled with the current")

# CODE SWITCHES
for bit in range(5):
    code, inverse, tail = "code%d" % bit, "codeb%d" % bit, "tg%d" % bit
    cell.nfet("MSW%d" % bit, d=tail, g=code, s="bn", b="vss", w=0.42, l=1,
              why="long to keep leakage off bn at ff, 125 C")
    cell.nfet("MOFF%d" % bit, d=tail, g=inverse, s="vss", b="vss", w=0.42, l=0.15,
              why="parks an idle tail gate at vss")
    cell.pfet("MCIP%d" % bit, d=inverse, g=code, s="vdd", b="vdd", w=0.42, l=0.15,
              why="code inverter")
    cell.nfet("MCIN%d" % bit, d=inverse, g=code, s="vss", b="vss", w=0.42, l=0.15,
              why="code inverter")

# TEST SELECT
cell.pfet("MTIP", d="tselb", g="tsel", s="vdd", b="vdd", w=0.42, l=0.15, why="tsel inverter")
cell.nfet("MTIN", d="tselb", g="tsel", s="vss", b="vss", w=0.42, l=0.15, why="tsel inverter")
for side, pin, gate in (("P", "inp", "gp"), ("N", "inn", "gn")):
    cell.nfet("MG%s" % side, d=gate, g="tselb", s=pin, b="vss", w=MAIN_SWITCH_WIDTH, l=0.15,
              model="nfet_01v8_lvt", why="input to the main gates, wide so its pole stays above 100 MHz at ss, -40 C")
    cell.nfet("MK%s" % side, d=gate, g="tsel", s="vcm", b="vss", w=0.42, l=0.3,
              model="nfet_01v8_lvt", why="parks the main gates at vcm in test mode")

# FOLDED CASCODE
for side, fold, sink, out in (("P", "foldp", "sinkp", "outp"), ("N", "foldn", "sinkn", "outn")):
    cell.pfet("MF%s" % side, d=fold, g="bp", s="vdd", b="vdd", w=10.7, l=8, model="pfet_01v8_lvt",
              why="fold source, 1.3 of the slice current, L = 8 because its drain capacitance sets the fold pole")
    cell.pfet("MC%s" % side, d=fold, g="cmd", s="vdd", b="vdd", w=SHARE_WIDTH, l=SHARE_LENGTH, model="pfet_01v8_lvt",
              why="common-mode share, 0.15 of the slice current")
    cell.pfet("MP%s" % side, d=out, g="cp", s=fold, b="vdd", w=CASCODE_WIDTH, l=CASCODE_LENGTH, model="pfet_01v8_lvt",
              why="PMOS cascode, its gm sets the fold pole and the code law, scaled with the current")
    cell.nfet("MN%s" % side, d=out, g="cn", s=sink, b="vss", w=3, l=1, why="NMOS cascode, scaled with the current")
    sink_stack(cell, "MS%s" % side, sink, "sg", "sink, 0.45 of the slice current, a long stack for low noise")

# LOCAL BIAS
cell.pfet("MLP", d="sg", g="bp", s="vdd", b="vdd", w=3.6, l=8, model="pfet_01v8_lvt",
          why="0.45 of the slice current, same length as the fold reference")
cell.nfet("MLC", d="sg", g="cn", s="sgs", b="vss", w=2, l=1, why="copy of the sink cascode")
sink_stack(cell, "MLD", "sgs", "sg", "copy of the sink stack")
cell.pfet("MTP", d="dg", g="bp", s="vdd", b="vdd", w=1.2, l=8, model="pfet_01v8_lvt",
          why="0.15 of the slice current, same length as the fold reference")
cell.nfet("MTD", d="dg", g="dg", s="vss", b="vss", w=4, l=8, why="weak inversion, low Vdsat for the DDA tails")

# COMMON-MODE LOOP
cell.nfet("MDA1", d="vdd", g="outp", s="dsp", b="vss", w=1, l=1, model="nfet_01v8_lvt",
          why="DDA sense, small gate load on the node")
cell.nfet("MDB1", d="cmd", g="vcm", s="dsp", b="vss", w=1, l=1, model="nfet_01v8_lvt",
          why="DDA reference")
cell.nfet("MDA2", d="vdd", g="outn", s="dsn", b="vss", w=1, l=1, model="nfet_01v8_lvt",
          why="DDA sense, small gate load on the node")
cell.nfet("MDB2", d="cmd", g="vcm", s="dsn", b="vss", w=1, l=1, model="nfet_01v8_lvt",
          why="DDA reference")
cell.nfet("MDT1", d="dsp", g="dg", s="vss", b="vss", w=4, l=8, why="DDA tail, 0.15 of the slice current")
cell.nfet("MDT2", d="dsn", g="dg", s="vss", b="vss", w=4, l=8, why="DDA tail, 0.15 of the slice current")
cell.pfet("MCD", d="cmd", g="cmd", s="vdd", b="vdd", w=SHARE_WIDTH, l=SHARE_LENGTH, model="pfet_01v8_lvt",
          why="matches the share devices, cmd pole well above the loop crossover")

cell.write()

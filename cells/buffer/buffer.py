import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from schgen import Cell
from core_devices import RES_WIDTH, resistor_length

DDA_OHMS = 12e3  # source degeneration of each DDA device

cell = Cell("buffer", [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vcm", "in"),
                       ("ib", "inout"), ("vdd", "inout"), ("vss", "inout")],
            os.path.dirname(os.path.abspath(__file__)))

# BIAS
cell.pfet("MPB", d="ib", g="ib", s="vdd", b="vdd", model="pfet_01v8_lvt", w=32, l=2, nf=4, why="ib diode, long for the match of the fixed load share it feeds")
cell.pfet("MPM", d="bn", g="ib", s="vdd", b="vdd", model="pfet_01v8_lvt", w=32, l=2, nf=4, why="copies ib into the NMOS diode")
cell.nfet("MNB", d="bn", g="bn", s="vss", b="vss", w=16, l=1, nf=4, why="NMOS diode, 10 uA, wide for tails under 0.12 V saturation at ff and 125 C")

# DDA INPUT STAGE
# Each pair sees the whole differential signal, not the difference, so each device has a resistor
# in its source under a shared tail, which keeps the tail noise common mode. Any mismatch of the
# first-stage loads must be met by an imbalance of the two pairs, taken on their curved transfer
# along the swing, so it comes out as a second harmonic in proportion to the pairs' curvature.
# The tails therefore run 20 uA, which doubles the range that the resistors give at 1.62 V and
# -40 C, and the loads are long for a small current mismatch.
cell.nfet("MNTA", d="ta", g="bn", s="vss", b="vss", w=32, l=1, nf=8, why="input pair tail, 20 uA")
cell.nfet("MNTB", d="tb", g="bn", s="vss", b="vss", w=32, l=1, nf=8, why="feedback pair tail, equal to the input tail")
for name, node, tail in (("RDA1", "ta1", "ta"), ("RDA2", "ta2", "ta"), ("RDB1", "tb1", "tb"), ("RDB2", "tb2", "tb")):
    cell.res(name, p=node, m=tail, b="vss", w=RES_WIDTH, l=resistor_length(DDA_OHMS),
             why="source degeneration, 10 uA drops %.0f mV" % (10e-6 * DDA_OHMS * 1e3) if name == "RDA1"
             else "source degeneration, same as RDA1 so the gain is set by resistor match")
cell.nfet("MN1", d="xp", g="inp", s="ta1", b="vss", w=16, l=0.5, model="nfet_01v8_lvt", why="input pair, wide and short for Vgs under 0.6 V at ss, about 23 fF on node B")
cell.nfet("MN2", d="xn", g="inn", s="ta2", b="vss", w=16, l=0.5, model="nfet_01v8_lvt", why="input pair")
cell.nfet("MN3", d="xn", g="outp", s="tb1", b="vss", w=16, l=0.5, model="nfet_01v8_lvt", why="feedback pair, copy of the input pair so gain is set by matching")
cell.nfet("MN4", d="xp", g="outn", s="tb2", b="vss", w=16, l=0.5, model="nfet_01v8_lvt", why="feedback pair")

# FIRST STAGE LOADS
cell.pfet("MPL1", d="xp", g="ib", s="vdd", b="vdd", model="pfet_01v8_lvt", w=16, l=2, nf=2, why="fixed quarter of the load, 5 uA, under the input pair share so a low output recovers; long for matching")
cell.pfet("MPL2", d="xn", g="ib", s="vdd", b="vdd", model="pfet_01v8_lvt", w=16, l=2, nf=2, why="fixed quarter of the load")
cell.pfet("MPC1", d="xp", g="cy", s="vdd", b="vdd", model="pfet_01v8_lvt", w=18, l=2, nf=2, why="common-mode controlled share, 15 uA, long for matching and low flicker noise, 0.1 V above saturation at ff and 125 C")
cell.pfet("MPC2", d="xn", g="cy", s="vdd", b="vdd", model="pfet_01v8_lvt", w=18, l=2, nf=2, why="common-mode controlled share, 15 uA")

# COMMON-MODE LOOP
cell.nfet("MNTC", d="tc", g="bn", s="vss", b="vss", w=16, l=1, nf=8, why="sense pair tail, 10 uA")
cell.nfet("MNTD", d="td", g="bn", s="vss", b="vss", w=16, l=1, nf=8, why="sense pair tail, 10 uA")
cell.nfet("MN5", d="cy", g="outp", s="tc", b="vss", w=2, l=2, model="nfet_01v8_lvt", why="long for a common-mode loop gain near that of the differential loop")
cell.nfet("MN6", d="cz", g="vcm", s="tc", b="vss", w=2, l=2, model="nfet_01v8_lvt", why="sense pair, reference side")
cell.nfet("MN7", d="cy", g="outn", s="td", b="vss", w=2, l=2, model="nfet_01v8_lvt", why="sense pair")
cell.nfet("MN8", d="cz", g="vcm", s="td", b="vss", w=2, l=2, model="nfet_01v8_lvt", why="sense pair, reference side")
cell.pfet("MPY", d="cy", g="cy", s="vdd", b="vdd", model="pfet_01v8_lvt", w=12, l=2, nf=2, why="control diode, 10 uA")
cell.pfet("MPZ", d="cz", g="cz", s="vdd", b="vdd", model="pfet_01v8_lvt", w=12, l=2, nf=2, why="dummy diode balancing the sense pairs")

# OUTPUT STAGE
cell.pfet("MPO1", d="outp", g="xp", s="vdd", b="vdd", model="pfet_01v8_lvt", w=16, l=0.5, nf=4, why="50 uA, gm near 0.45 mS puts the load pole above 2 GBW")
cell.pfet("MPO2", d="outn", g="xn", s="vdd", b="vdd", model="pfet_01v8_lvt", w=16, l=0.5, nf=4, why="output device")
cell.nfet("MNO1", d="outp", g="bn", s="vss", b="vss", w=80, l=1, nf=20, why="output sink, 50 uA")
cell.nfet("MNO2", d="outn", g="bn", s="vss", b="vss", w=80, l=1, nf=20, why="output sink, 50 uA")

# MILLER COMPENSATION
cell.res("RZ1", p="xp", m="zp", b="vss", w=0.35, l=4, why="about 3.5 kohm, moves the Miller zero into the left half plane")
cell.res("RZ2", p="xn", m="zn", b="vss", w=0.35, l=4, why="nulling resistor")
cell.mim("CC1", top="zp", bottom="outp", w=22.4, l=22.4, why="1 pF holds GBW near 6.5 MHz against the stronger input pairs, bottom plate on the driven output")
cell.mim("CC2", top="zn", bottom="outn", w=22.4, l=22.4, why="Miller capacitor")

# WIRING
for net, value in [("inp", "2f"), ("inn", "2f"), ("outp", "5f"), ("outn", "5f"), ("xp", "3f"), ("xn", "3f"),
                   ("cy", "2f"), ("ib", "3f"), ("bn", "5f"), ("vcm", "2f")]:
    cell.wire("CW_" + net, net, value, "estimated wire load")

cell.write()

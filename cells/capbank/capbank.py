import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
from schgen import Cell

UNIT = 7.13  # 0.106 pF with the kit's 2.0 fF/um2 and 0.15 um edge growth
PORTS = [("ap", "inout"), ("an", "inout"), ("bp", "inout"), ("bn", "inout"),
         ("inp", "in"), ("inn", "in"), ("vss", "inout")]

cell = Cell("capbank", PORTS, HERE)


def floating(prefix, plus, minus, units, why):
    # Half the units face each way, so each wire sees the same bottom-plate load.
    for index in range(units):
        top, bottom = (plus, minus) if index % 2 == 0 else (minus, plus)
        cell.mim("%s%d" % (prefix, index), top, bottom, UNIT, UNIT, why)


# CA
floating("CA", "ap", "an", 138, "CA 14.6 pF with about 0.4 pF of OTA and wiring load")

# CB
floating("CB", "bp", "bn", 84, "CB 8.90 pF with about 0.4 pF of OTA and wiring load")

# CX
for index in range(6):
    cell.mim("CXP%d" % index, "bp", "inp", UNIT, UNIT, "CX 0.636 pF per side, bottom plate on the driven input")
    cell.mim("CXN%d" % index, "bn", "inn", UNIT, UNIT, "CX 0.636 pF per side, bottom plate on the driven input")

cell.write()

"""Writes an xschem schematic and symbol from a device table.

A cell script builds a Cell, adds its devices with the reason for each size,
and calls write(). Every device terminal gets a net label, so the schematic
connects by name and reads as a table beside each device.
"""
import os
import re

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SYMBOLS = os.path.join(PDK_ROOT, "sky130A/libs.tech/xschem/sky130_fd_pr")
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PIN_OFFSETS = {}


def _pins(symbol):
    if symbol not in PIN_OFFSETS:
        path = os.path.join(KIT_SYMBOLS, symbol + ".sym")
        offsets = {}
        with open(path) as handle:
            for line in handle:
                match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
                if match:
                    x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
                    offsets[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
        PIN_OFFSETS[symbol] = offsets
    return PIN_OFFSETS[symbol]


def _mos_attributes(w, l, nf):
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {
        "W": w, "L": l, "nf": nf, "mult": 1,
        "ad": round(drains * finger * 0.29, 4),
        "as": round(sources * finger * 0.29, 4),
        "pd": round(2 * drains * (finger + 0.29), 4),
        "ps": round(2 * sources * (finger + 0.29), 4),
        "nrd": round(0.29 / w, 4), "nrs": round(0.29 / w, 4),
        "sa": 0, "sb": 0, "sd": 0,
    }


class Cell:
    COLUMN = 400
    ROW = 120
    ROWS = 12

    def __init__(self, name, pins, folder):
        self.name = name
        self.pins = pins  # list of (name, dir) in port order
        self.folder = folder
        self.items = []
        self.count = 0

    def _place(self):
        column, row = divmod(self.count, self.ROWS)
        self.count += 1
        return column * self.COLUMN, row * self.ROW

    def _device(self, symbol, name, attributes, nets, why):
        x, y = self._place()
        self.items.append((symbol, name, attributes, nets, why, x, y))

    def nfet(self, name, d, g, s, b, w, l, why, nf=1, model="nfet_01v8"):
        attributes = _mos_attributes(w, l, nf)
        attributes.update(model=model, spiceprefix="X")
        self._device(model, name, attributes, {"D": d, "G": g, "S": s, "B": b}, why)

    def pfet(self, name, d, g, s, b, w, l, why, nf=1, model="pfet_01v8"):
        self.nfet(name, d, g, s, b, w, l, why, nf, model)

    def res(self, name, p, m, b, w, l, why, model="res_high_po"):
        attributes = {"W": w, "L": l, "model": model, "spiceprefix": "X", "mult": 1}
        self._device("res_high_po", name, attributes, {"P": p, "M": m, "B": b}, why)

    def mim(self, name, top, bottom, w, l, why):
        attributes = {"model": "cap_mim_m3_1", "W": w, "L": l, "MF": 1, "spiceprefix": "X"}
        self._device("cap_mim_m3_1", name, attributes, {"c0": top, "c1": bottom}, why)

    def wire(self, name, net, value, why):
        """Estimated wire load to ground, dropped once the cell is drawn."""
        x, y = self._place()
        self.items.append(("parax", name, {"value": value, "gnd": "0", "m": 1},
                           {"p": net}, why, x, y))

    def _instance(self, symbol, name, attributes, nets, why, x, y):
        lines = []
        if symbol == "parax":
            reference = "devices/parax_cap.sym"
            offsets = {"p": (0, -10)}
        else:
            reference = "sky130_fd_pr/%s.sym" % symbol
            offsets = _pins(symbol)
        body = " ".join("%s=%s" % (k, _quote(v)) for k, v in attributes.items())
        lines.append("C {%s} %g %g 0 0 {name=%s %s}" % (reference, x, y, name, body))
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            flip = 1 if dx < 0 else 0
            lines.append("C {devices/lab_pin.sym} %g %g 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}"
                         % (x + dx, y + dy, flip, name, pin, net))
        lines.append("T {%s} %g %g 0 0 0.2 0.2 {}" % (why, x + 60, y - 40))
        return lines

    def write(self):
        lines = [HEADER.rstrip("\n")]
        lines.append("T {Typed out by %s.py from its device table, so edit that script.} -200 -80 0 0 0.3 0.3 {}" % self.name)
        for index, (pin, direction) in enumerate(self.pins):
            kind = {"in": "ipin", "out": "opin"}.get(direction, "iopin")
            lines.append("C {devices/%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (kind, index * 20, index, pin))
        for item in self.items:
            lines.extend(self._instance(*item))
        base = os.path.join(self.folder, self.name)
        with open(base + ".sch", "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(base + ".sym", "w") as handle:
            handle.write(self._symbol())

    def _symbol(self):
        left = [p for p in self.pins if p[1] == "in"]
        right = [p for p in self.pins if p[1] != "in"]
        height = 20 * max(len(left), len(right)) + 20
        lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}",
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
            "V {}", "S {}", "E {}",
            "P 4 5 -100 -20 100 -20 100 %d -100 %d -100 -20 {}" % (height, height),
            "T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}",
            "T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}" % (height + 5),
            "T {Typed out by %s.py with its schematic, so edit that script.} -100 %d 0 0 0.1 0.1 {}"
            % (self.name, height + 25),
        ]
        for index, (pin, direction) in enumerate(self.pins):
            if (pin, direction) in left:
                x, y = -120, 20 * left.index((pin, direction))
                anchor = "T {%s} -95 %d 0 0 0.15 0.15 {}" % (pin, y - 5)
                line = "L 7 -120 %d -100 %d {}" % (y, y)
            else:
                x, y = 120, 20 * right.index((pin, direction))
                anchor = "T {%s} 95 %d 0 1 0.15 0.15 {}" % (pin, y - 5)
                line = "L 7 100 %d 120 %d {}" % (y, y)
            lines.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, pin, direction))
            lines.extend([line, anchor])
        return "\n".join(lines) + "\n"


def _quote(value):
    text = str(value)
    return '"%s"' % text if " " in text else text

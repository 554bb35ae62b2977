"""Device helpers shared by the ota and its replica in bias, so both stay alike."""

SHEET_OHMS = 325.0
RES_WIDTH = 0.35
TAIL_WIDTH = 2.0       # per unit of slice current
TAIL_LENGTH = 16.0     # lower devices of the tail stack
TAIL_STACK = 4
TAIL_TOP_LENGTH = 4.0  # short top device keeps the source node capacitance down


def resistor_length(ohms):
    """res_high_po length at RES_WIDTH for a value, with the kit model's head resistance."""
    head = 345.8312 / (RES_WIDTH - 0.001 + 0.1558)
    return round((ohms - head) * (RES_WIDTH - 0.001) / SHEET_OHMS - 0.247, 2)


def resistor_ohms(length):
    """Inverse of resistor_length."""
    head = 345.8312 / (RES_WIDTH - 0.001 + 0.1558)
    return head + SHEET_OHMS * (length + 0.247) / (RES_WIDTH - 0.001)


def resistor_segments(ohms, unit_length, shortest=0.5):
    """Lengths of a series of whole unit segments and one remainder, all at RES_WIDTH.

    Every segment carries its own head resistance, so the remainder takes what the
    units leave. A remainder under the shortest drawable length takes one unit with it.
    """
    count = int(ohms // resistor_ohms(unit_length))
    rest = ohms - count * resistor_ohms(unit_length)
    if rest < resistor_ohms(shortest):
        count -= 1
        rest += resistor_ohms(unit_length)
    return [unit_length] * count + [resistor_length(rest)]


def tail_stack(cell, name, drain, gate, width, why):
    nets = [drain] + ["%s_%d" % (name.lower(), index) for index in range(1, TAIL_STACK)] + ["vss"]
    for index in range(TAIL_STACK):
        cell.nfet(name if index == 0 else "%s%s" % (name, "ABCDEFGH"[index]), d=nets[index], g=gate,
                  s=nets[index + 1], b="vss", w=width, l=TAIL_TOP_LENGTH if index == 0 else TAIL_LENGTH,
                  why=why if index == 0 else "lower part of the tail stack")

"""How ngspice found the operating points of a run, read from its deck and log."""
import os
import re

STARTED = "Transient op started"
FINISHED = "Transient op finished successfully"
FAILED = "Transient op failed"

# optran 0 0 0 ...: no Newton iteration, no gmin or source stepping, settle by a transient
SETTLED_BY_TRANSIENT = re.compile(r"^\s*optran\s+0\s+0\s+0\s", re.IGNORECASE | re.MULTILINE)


class OperatingPointError(ValueError):
    pass


def operating_point(deck, log):
    """'transient' where the deck settles its operating points by optran, 'newton' where Newton's
    method or gmin and source stepping found them. Raises where ngspice fell back to a transient
    of its own after those failed, or where a transient operating point failed."""
    if not deck.strip() or not log.strip():
        raise OperatingPointError("empty deck or log")
    if FAILED in log:
        raise OperatingPointError("the transient operating point failed")
    asked = bool(SETTLED_BY_TRANSIENT.search(deck))
    started = log.count(STARTED)
    if asked:
        if log.count(FINISHED) == 0:
            raise OperatingPointError("the deck settles its operating point by optran, but no settling finished")
        return "transient"
    if started:
        raise OperatingPointError("the operating point came from ngspice's transient fallback (%d times)" % started)
    return "newton"


def check_run(folder, deck="run.sp", log="run.log"):
    """The operating-point method of a signoff deck run, from the deck and log in its folder."""
    texts = []
    for name in (deck, log):
        path = os.path.join(folder, name)
        try:
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
        except OSError as error:
            raise OperatingPointError("cannot read %s: %s" % (path, error)) from error
    return operating_point(*texts)


# SETTLED OPERATING POINT
# The loops of nodes A and B hold their common mode about 6 mV above vcm at tt, and 27 to 34 mV
# above it at 1.62 V and 125 C, where the fold runs out of headroom. A deck that stopped on the
# power-up path (the tail line's boost still on) had node A at 0.29 V, 0.6 V below vcm.
CM_TOLERANCE = 0.100  # V, node common mode against vcm
# Between decks of one part at one temperature, whose codes may differ: the node common mode moves by
# about 0.25 mV a code at tt.
MATCH_TOLERANCE = 0.010  # V
OP_NAMES = ("cm_a", "cm_b", "bn", "vcm")


def read_operating_point(path):
    """Node A and B common mode, bn and vcm as a deck wrote them, one 'name = value' a line."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, _, value = line.partition("=")
                values[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise OperatingPointError("cannot read the operating point in %s: %s" % (path, error)) from error
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise OperatingPointError("%s lacks %s" % (path, ", ".join(missing)))
    return values


def check_settled(values, reference=None):
    """Node A and B common mode within CM_TOLERANCE of vcm, and every value within MATCH_TOLERANCE of
    a reference deck's where one is given. Returns the worst common-mode error in volts."""
    for name in OP_NAMES:
        value = values.get(name)
        if value is None or value != value:
            raise OperatingPointError("operating point has no %s" % name)
    errors = {name: values[name] - values["vcm"] for name in ("cm_a", "cm_b")}
    for name, error in errors.items():
        if abs(error) > CM_TOLERANCE:
            raise OperatingPointError("%s is %.1f mV from vcm" % (name, 1e3 * error))
    if reference is not None:
        for name in OP_NAMES:
            if abs(values[name] - reference[name]) > MATCH_TOLERANCE:
                raise OperatingPointError("%s is %.4f V against %.4f V in the reference deck"
                                          % (name, values[name], reference[name]))
    return max(errors.values(), key=abs)

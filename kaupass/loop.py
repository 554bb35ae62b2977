import io
from dataclasses import dataclass

import numpy as np

from kaupass.measure import MeasureError, _frequency_axis, _same_length, _vector

# At 1 kHz the buffer loops read -0.6 to -6.6 degrees at tt, ss_cold and ff_hot, and a loop of the
# wrong sign reads near 180 degrees.
CHECK_HZ = 1e3
CHECK_TOLERANCE_DEG = 30
MAX_PHASE_STEP_DEG = 90

CODES = 32
CODE_OFFSET = 30
REFERENCE_CODE = 14


# LOOP GAIN

@dataclass(frozen=True)
class Margin:
    unity_hz: float
    margin_deg: float
    check_phase_deg: float  # unwrapped phase at the check frequency
    crossings: int


def loop_gain(h):
    """T = H/(1-H), for a closed-loop response H = T/(1+T)."""
    h = _vector("h", h, complex_ok=True)
    if np.any(h == 1):
        raise MeasureError("h is exactly 1, so the loop gain is infinite")
    return h / (1 - h)


def voltage_ratio(driver, sense):
    """Tv = -v(driver)/v(sense) of a series voltage injection between the driving side of the break
    and the sense side."""
    driver = _vector("driver", driver, complex_ok=True)
    sense = _vector("sense", sense, complex_ok=True)
    _same_length(driver, sense, "sense")
    if np.any(sense == 0):
        raise MeasureError("sense voltage is zero at some frequency")
    return -driver / sense


def current_ratio(injected, sense):
    """Ti = (i(injected) - i(sense))/i(sense) of a shunt current injection into the driving side of
    the break, where i(sense) flows on into the sense side and the rest into the driving side."""
    sense = _vector("sense", sense, complex_ok=True)
    injected = _vector("injected", np.broadcast_to(injected, sense.shape), complex_ok=True)
    if np.any(sense == 0):
        raise MeasureError("sense current is zero at some frequency")
    return (injected - sense) / sense


def double_injection(tv, ti):
    """Return ratio T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection at the same
    break (Middlebrook), exact for any impedance on either side of the break."""
    tv = _vector("tv", tv, complex_ok=True)
    ti = _vector("ti", ti, complex_ok=True)
    _same_length(tv, ti, "ti")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def phase_at(freq, t, hz):
    """Phase of T in degrees at hz, unwrapped from the lowest frequency and interpolated against log
    frequency."""
    freq = _frequency_axis(freq)
    t = _vector("t", t, complex_ok=True)
    _same_length(freq, t, "t")
    if not freq[0] <= hz <= freq[-1]:
        raise MeasureError("%g Hz is outside the data, %g to %g Hz" % (hz, freq[0], freq[-1]))
    return float(np.interp(np.log(hz), np.log(freq), np.degrees(np.unwrap(np.angle(t)))))


def _between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def phase_margin(freq, t, check_hz=CHECK_HZ, tolerance_deg=CHECK_TOLERANCE_DEG):
    """Unity-gain frequency and phase margin, 180 degrees plus the phase of T at unity gain, with the
    phase unwrapped from the lowest frequency.

    The phase at check_hz must lie within tolerance_deg of 0, where a loop of negative feedback
    sits. Unity crossings are interpolated linearly in dB against log frequency. Where the gain
    crosses unity more than once, the smallest margin is returned with its frequency. A gain that
    is not above unity at the lowest frequency, never falls to unity, or falls through it with a
    phase above 0 (a margin above 180 degrees, which no loop of poles gives) raises MeasureError."""
    freq = _frequency_axis(freq)
    t = _vector("t", t, complex_ok=True)
    _same_length(freq, t, "t")
    if np.any(t == 0):
        raise MeasureError("t is zero at some frequency")
    if not freq[0] <= check_hz <= freq[-1]:
        raise MeasureError("%g Hz is outside the data, %g to %g Hz" % (check_hz, freq[0], freq[-1]))

    log_freq = np.log(freq)
    gain_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))

    check_phase = float(np.interp(np.log(check_hz), log_freq, phase))
    if abs(check_phase) > tolerance_deg:
        raise MeasureError("phase at %g Hz is %.1f deg, not within %g deg of 0 (not negative feedback)"
                           % (check_hz, check_phase, tolerance_deg))

    # Crossings
    above = gain_db > 0
    if not above[0]:
        raise MeasureError("loop gain is %.2f dB at %g Hz, not above unity" % (gain_db[0], freq[0]))
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        raise MeasureError("loop gain never falls to unity, %.2f dB at %g Hz" % (gain_db[-1], freq[-1]))

    # Unwrapping needs the phase to move by well under half a turn a point
    steps = np.abs(np.diff(phase[:edges[-1] + 2]))
    if np.max(steps) > MAX_PHASE_STEP_DEG:
        raise MeasureError("phase moves %.0f deg between two points, too coarse to unwrap"
                           % np.max(steps))

    found = []
    for index in edges:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        unity = float(np.exp(_between(log_freq, index, fraction)))
        margin = 180 + float(_between(phase, index, fraction))
        if above[index] and margin > 180:
            raise MeasureError("phase at unity (%.4g Hz) is %.1f deg, above 0" % (unity, margin - 180))
        found.append((margin, unity))
    margin, unity = min(found)
    return Margin(unity, margin, check_phase, len(found))


def worst(margins):
    """Name and Margin of the smallest phase margin in a dict of Margin."""
    if not margins:
        raise MeasureError("no loop to choose from")
    name = min(margins, key=lambda key: margins[key].margin_deg)
    return name, margins[name]


# CODE LAW

@dataclass(frozen=True)
class CodeLaw:
    worst_pct: float
    worst_code: int
    errors_pct: tuple  # by code, 0 to 31
    gm: tuple  # by code, in the unit given


def code_law(codes, gm):
    """Error of Gm against Gm(14) x (30 + code)/44 at every code. Every code from 0 to 31 must be
    given exactly once, in any order."""
    codes = _vector("codes", codes)
    gm = _vector("gm", gm)
    _same_length(codes, gm, "gm")
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes are not whole numbers")
    if sorted(codes.astype(int)) != list(range(CODES)):
        raise MeasureError("codes are not 0 to %d, each once" % (CODES - 1))
    if np.any(gm <= 0):
        raise MeasureError("gm is not positive at every code")

    by_code = np.empty(CODES)
    by_code[codes.astype(int)] = gm
    law = by_code[REFERENCE_CODE] * (CODE_OFFSET + np.arange(CODES)) / (CODE_OFFSET + REFERENCE_CODE)
    errors = 100 * np.abs(by_code / law - 1)
    code = int(np.argmax(errors))
    return CodeLaw(float(errors[code]), code, tuple(errors), tuple(by_code))


# FILES THE DECKS WRITE

def _table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
        data = np.loadtxt(io.StringIO(rows), ndmin=2) if rows.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    return header, data


def read_wrdata(path, names):
    """Frequency and complex vectors from an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, whose vectors must be exactly the given names."""
    header, data = _table(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise MeasureError("%s has columns %s, not %s" % (path, " ".join(header), " ".join(expected)))
    if data.shape[0] == 0 or data.shape[1] != len(expected):
        raise MeasureError("%s holds data of shape %s against %d columns" % (path, data.shape, len(expected)))
    freq = _frequency_axis(data[:, 0])
    vectors = {name: _vector(name, data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k], complex_ok=True)
               for k, name in enumerate(names)}
    return freq, vectors


def read_codes(path):
    """Code and Gm pairs from a file with the header 'code gm_us' and one pair a line."""
    header, data = _table(path)
    if header != ["code", "gm_us"]:
        raise MeasureError("%s starts with '%s', not 'code gm_us'" % (path, " ".join(header)))
    if data.shape[0] == 0 or data.shape[1] != 2:
        raise MeasureError("%s holds data of shape %s against 2 columns" % (path, data.shape))
    return data[:, 0], data[:, 1]

import numpy as np

CLOCK_HZ = 16e6
PERIODS = 8
COUNT_BITS = 12
FRAME_BITS = COUNT_BITS + 2
SATURATED = 2**COUNT_BITS - 1
LAST_EDGE = PERIODS + 2  # the count runs from the second osc edge after start


class FrameError(ValueError):
    pass


def encode(count):
    if isinstance(count, bool) or int(count) != count or not 0 <= count <= SATURATED:
        raise ValueError("count %r is not a %d-bit number" % (count, COUNT_BITS))
    count = int(count)
    bits = [(count >> shift) & 1 for shift in range(COUNT_BITS - 1, -1, -1)]
    return [1] + bits + [sum(bits) % 2]


def frequency_from_count(count, clock=CLOCK_HZ, periods=PERIODS):
    if isinstance(count, bool) or int(count) != count or not 0 < count < SATURATED:
        raise ValueError("count %r is not a valid count" % (count,))
    return periods * clock / count


def count_from_frequency(frequency, clock=CLOCK_HZ, periods=PERIODS):
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError("frequency %r is not positive" % (frequency,))
    return periods * clock / frequency


def _waveforms(time, clk, sdo, done, vdd):
    arrays = []
    for name, values in (("time", time), ("clk", clk), ("sdo", sdo), ("done", done)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise FrameError("%s is not numeric" % name) from error
        if array.ndim != 1 or array.size == 0:
            raise FrameError("%s is empty or not one-dimensional" % name)
        if not np.all(np.isfinite(array)):
            raise FrameError("%s holds NaN or infinite values" % name)
        arrays.append(array)
    if len({array.size for array in arrays}) != 1:
        raise FrameError("time, clk, sdo and done differ in length")
    if np.any(np.diff(arrays[0]) < 0):
        raise FrameError("time is not monotonic")
    if not np.isfinite(vdd) or vdd <= 0:
        raise FrameError("vdd %r is not positive" % (vdd,))
    return arrays


def sample(time, clk, sdo, done, vdd):
    """Logic levels of sdo and done at every falling clk edge, threshold vdd/2."""
    time, clk, sdo, done = _waveforms(time, clk, sdo, done, vdd)
    threshold = vdd / 2

    high = clk > threshold
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if falling.size == 0:
        raise FrameError("clk has no falling edge")

    # Edge instants by linear interpolation between the two samples
    before = clk[falling] - threshold
    after = clk[falling + 1] - threshold
    fraction = np.where(before != after, before / (before - after), 0.0)
    edges = time[falling] + fraction * (time[falling + 1] - time[falling])

    sdo_bits = (np.interp(edges, time, sdo) > threshold).astype(int)
    done_bits = (np.interp(edges, time, done) > threshold).astype(int)
    return edges, sdo_bits, done_bits


def _frames(sdo_bits, done_bits):
    padded = np.concatenate(([0], done_bits, [0]))
    starts = np.flatnonzero(np.diff(padded) == 1)
    ends = np.flatnonzero(np.diff(padded) == -1)
    return list(zip(starts, ends))


def _check(bits):
    if len(bits) != FRAME_BITS:
        raise FrameError("frame has %d bits, not %d" % (len(bits), FRAME_BITS))
    if bits[0] != 1:
        raise FrameError("start bit is 0")
    if sum(bits[1:]) % 2:
        raise FrameError("parity error")
    count = 0
    for bit in bits[1:1 + COUNT_BITS]:
        count = 2 * count + int(bit)
    return count


def decode(time, clk, sdo, done, vdd, first=False):
    edges, sdo_bits, done_bits = sample(time, clk, sdo, done, vdd)

    frames = _frames(sdo_bits, done_bits)
    if not frames:
        raise FrameError("no frame: done never high at a falling clk edge")
    if len(frames) > 1 and not first:
        raise FrameError("%d frames where one was expected" % len(frames))
    start, end = frames[0]

    # Frame boundaries
    if start == 0:
        raise FrameError("done already high at the first clk edge, so the frame start is lost")
    if end == len(done_bits):
        raise FrameError("done still high at the last clk edge, so the frame end is lost")
    if sdo_bits[start - 1] or sdo_bits[end]:
        raise FrameError("sdo high next to the frame, so done and sdo are misaligned")

    return _check(list(sdo_bits[start:end]))


def _rising(time, values, threshold):
    high = values > threshold
    index = np.flatnonzero(~high[:-1] & high[1:])
    before = values[index] - threshold
    after = values[index + 1] - threshold
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def replay(time, clk, osc, start, vdd, first=2, last=LAST_EDGE):
    """Count the counter should read: clk rising edges from the first to the last osc rising
    edge after start, both taken at vdd/2. It agrees with the counter within one count."""
    time, clk, osc, _ = _waveforms(time, clk, osc, osc, vdd)
    if not np.isfinite(start):
        raise FrameError("start %r is not a time" % (start,))
    threshold = vdd / 2
    rings = _rising(time, osc, threshold)
    rings = rings[rings > start]
    if rings.size < last:
        raise FrameError("osc has %d rising edges after start, the count needs %d" % (rings.size, last))
    clocks = _rising(time, clk, threshold)
    return int(np.count_nonzero((clocks > rings[first - 1]) & (clocks <= rings[last - 1])))

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

HALF_POWER_DB = 10 * np.log10(2)  # 3.0103 dB


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _vector(name, values, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError("%s is not numeric" % name) from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("%s is empty or not one-dimensional" % name)
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds NaN or infinite values" % name)
    return array


def _axis(name, values, minimum=2, strict=True):
    array = _vector(name, values)
    if array.size < minimum:
        raise MeasureError("%s has %d points, fewer than %d" % (name, array.size, minimum))
    steps = np.diff(array)
    if np.any(steps < 0) or strict and np.any(steps == 0):
        raise MeasureError("%s is not %sincreasing" % (name, "strictly " if strict else ""))
    if array[-1] == array[0]:
        raise MeasureError("%s spans nothing" % name)
    return array


def _frequency_axis(freq, minimum=2):
    freq = _axis("freq", freq, minimum)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    return freq


def _same_length(axis, values, name):
    if values.size != axis.size:
        raise MeasureError("%s has %d points against %d" % (name, values.size, axis.size))


def _response(freq, h, minimum=2):
    freq = _frequency_axis(freq, minimum)
    h = _vector("h", h, complex_ok=True)
    _same_length(freq, h, "h")
    return freq, h


def _scalar(name, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError("%s is not a number" % name) from error
    if not np.isfinite(value) or positive and value <= 0:
        raise MeasureError("%s = %r must be finite%s" % (name, value, " and positive" if positive else ""))
    return value


def _gain_db(freq, h, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%g Hz is outside the data, %g to %g Hz" % (at, freq[0], freq[-1]))
    index = min(max(int(np.searchsorted(freq, at)), 1), freq.size - 1)
    fraction = np.log(at / freq[index - 1]) / np.log(freq[index] / freq[index - 1])

    # Complex data is interpolated as complex, which stays close beside a notch
    if np.iscomplexobj(h) and np.any(h.imag != 0):
        value = abs(h[index - 1] + fraction * (h[index] - h[index - 1]))
        if value == 0:
            raise MeasureError("h interpolates to zero at %g Hz" % at)
        return float(20 * np.log10(value))
    pair = np.abs(h[index - 1:index + 1])
    if np.any(pair == 0):
        raise MeasureError("h is exactly zero next to %g Hz" % at)
    gains = 20 * np.log10(pair)
    return float(gains[0] + fraction * (gains[1] - gains[0]))


# FREQUENCY RESPONSE

def f3db(freq, h, drop_db=HALF_POWER_DB):
    freq, h = _response(freq, h)
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError("zero gain at the lowest frequency")

    level = magnitude / magnitude[0]
    limit = 10 ** (-drop_db / 20)
    below = np.flatnonzero(level < limit)
    if below.size == 0:
        raise MeasureError("the response never falls %.2f dB below its low-frequency gain" % drop_db)
    index = below[0]
    if index == 0:
        raise MeasureError("the response is already below the limit at the lowest frequency")

    # Linear in dB against log frequency across the crossing
    gains = 20 * np.log10(np.maximum(level[index - 1:index + 1], 1e-300))
    logs = np.log10(freq[index - 1:index + 1])
    fraction = (-drop_db - gains[0]) / (gains[1] - gains[0])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def attenuation(freq, h, f_ref=1e3, f_stop=500e3):
    freq, h = _response(freq, h)
    f_ref = _scalar("f_ref", f_ref)
    f_stop = _scalar("f_stop", f_stop)
    return _gain_db(freq, h, f_ref) - _gain_db(freq, h, f_stop)


@dataclass(frozen=True)
class Biquad:
    fp: float  # Hz
    q: float
    fz: float  # Hz
    k: float  # gain as s goes to infinity, before the extra pole
    residual: float = 0.0  # rms error of the fit relative to |h|
    qz: float = np.inf  # zero pair's Q, negative for zeros in the right half plane
    fx: float = np.inf  # extra real pole, Hz

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        wp = 2 * np.pi * self.fp
        wz = 2 * np.pi * self.fz
        wx = 2 * np.pi * self.fx
        return (self.k * (s**2 + s * wz / self.qz + wz**2) / (s**2 + s * wp / self.q + wp**2)
                / (1 + s / wx))


FIT_RESIDUAL = 0.2  # rms relative error above which the data is not this form
FIT_Q_STARTS = (0.5, 1.0, 2.0, 4.0)
FIT_FP_STARTS = (0.5, 0.71, 1.0, 1.41, 2.0)  # times the frequency read off the phase


def _biquad_parts(parameters, s):
    """N = s^2 + b1 s + e^log_b0, D = s^2 + e^log_a1 s + e^log_a0 and P = 1 + root_tau^2 s."""
    k, b1, log_b0, log_a1, log_a0, root_tau = parameters
    return (s**2 + b1 * s + np.exp(log_b0), s**2 + np.exp(log_a1) * s + np.exp(log_a0),
            1 + root_tau**2 * s)


def _biquad(parameters, s):
    numerator, pole, extra = _biquad_parts(parameters, s)
    return parameters[0] * numerator / (pole * extra)


def _biquad_derivatives(parameters, s):
    """Derivatives of H = k N / (D P) in each parameter, one column each (N, D, P of _biquad_parts)."""
    k, b1, log_b0, log_a1, log_a0, root_tau = parameters
    numerator, pole, extra = _biquad_parts(parameters, s)
    response = k * numerator / (pole * extra)
    return np.stack([
        numerator / (pole * extra),
        k * s / (pole * extra),
        k * np.exp(log_b0) / (pole * extra),
        -response * np.exp(log_a1) * s / pole,
        -response * np.exp(log_a0) / pole,
        -response * 2 * root_tau * s / extra,
    ], axis=1)


def _phase_quarter(freq, h):
    """First frequency where the phase has fallen 90 degrees from the lowest frequency's."""
    phase = np.unwrap(np.angle(h / h[0]))
    below = np.flatnonzero(phase < -np.pi / 2)
    if below.size == 0 or below[0] == 0:
        return np.sqrt(freq[0] * freq[-1])
    index = below[0]
    fraction = (-np.pi / 2 - phase[index - 1]) / (phase[index] - phase[index - 1])
    return float(freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction)


def fit_biquad(freq, h):
    """Fit H(s) = k (s^2 + s wz/Qz + wz^2) / ((s^2 + s wp/Q + wp^2)(1 + s/wx)) to complex AC data."""
    freq = _frequency_axis(freq, minimum=5)
    if not np.iscomplexobj(np.asarray(h)):
        raise MeasureError("h must be complex, a magnitude alone cannot fix the poles")
    h = _vector("h", h, complex_ok=True)
    _same_length(freq, h, "h")
    if np.all(h == 0):
        raise MeasureError("h is zero everywhere")
    if h[0] == 0:
        raise MeasureError("h is zero at the lowest frequency")

    # Frequency normalised to the geometric centre of the data
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1])
    s = 1j * 2 * np.pi * freq / scale
    weight = 1 / np.maximum(np.abs(h), 1e-6 * np.max(np.abs(h)))

    def residual(parameters):
        error = (_biquad(parameters, s) - h) * weight
        return np.concatenate([error.real, error.imag])

    def jacobian(parameters):
        columns = _biquad_derivatives(parameters, s) * weight[:, None]
        return np.concatenate([columns.real, columns.imag])

    # Poles, the notch frequency and the extra pole enter through logarithms and a square, so
    # no start can walk into right-half-plane poles or a pair of real zeros. Every start of a
    # fixed grid is refined, because a notch that falls on a grid point weights that point by
    # up to 70 dB and leaves local minima that a single start can land in.
    wz = 2 * np.pi * freq[np.argmin(np.abs(h))] / scale
    quarter = 2 * np.pi * _phase_quarter(freq, h) / scale
    root_tau = np.sqrt(1 / (10 * np.abs(s[-1])))
    best, stalled = None, None
    for factor in FIT_FP_STARTS:
        for q in FIT_Q_STARTS:
            wp = factor * quarter
            start = np.array([1.0, 0.0, 2 * np.log(wz), np.log(wp / q), 2 * np.log(wp), root_tau])
            shape = _biquad(start, s) * weight
            start[0] = np.real(np.vdot(shape, h * weight)) / np.vdot(shape, shape).real
            # Levenberg-Marquardt with exact derivatives: on the 15 trim runs of the CI run on
            # 4b65771 it gives the fits of the trust-region method with differenced derivatives
            # within 1 mHz, and a third of the time on the hard synthetic cases. A start that
            # wanders off to overflow is dropped below.
            with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
                solution = least_squares(residual, start, jac=jacobian, method="lm", x_scale="jac", xtol=1e-14,
                                         ftol=1e-14, gtol=1e-14, max_nfev=2000)
            if not np.all(np.isfinite(solution.x)) or not np.isfinite(solution.cost) or solution.x[0] == 0:
                continue
            if solution.success and (best is None or solution.cost < best.cost):
                best = solution
            elif not solution.success and (stalled is None or solution.cost < stalled.cost):
                stalled = solution

    # A start that ran out of steps is kept only to say how far the data is from the form
    chosen = best if best is not None else stalled
    if chosen is None:
        raise MeasureError("fitted response has no stable fit: no start kept finite values")
    error_rms = float(np.sqrt(np.mean(np.abs((_biquad(chosen.x, s) - h) * weight) ** 2)))
    if error_rms > FIT_RESIDUAL:
        raise MeasureError("fitted response has no stable fit: no complex pole pair and notch comes within "
                           "%g rms of the data, the best is %.3g" % (FIT_RESIDUAL, error_rms))
    if best is None:
        raise MeasureError("fitted response has no stable fit: no start converged (%s)" % stalled.message)

    k, b1, log_b0, log_a1, log_a0, root_tau = best.x
    wp = np.exp(log_a0 / 2)
    wz = np.exp(log_b0 / 2)
    return Biquad(fp=float(wp * scale / (2 * np.pi)), q=float(wp / np.exp(log_a1)),
                  fz=float(wz * scale / (2 * np.pi)), k=float(k), residual=error_rms,
                  qz=float(wz / b1) if b1 else np.inf,
                  fx=float(scale / (2 * np.pi * root_tau**2)) if root_tau else np.inf)


# NOISE

def _power_law(f1, f2, p1, p2):
    """Integral of a power law through (f1, p1) and (f2, p2), both positive."""
    exponent = np.log(p2 / p1) / np.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return p1 * f1 * np.log(f2 / f1)
    return p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)


def noise_rms(freq, density, f_low=100, f_high=200e3):
    freq = _frequency_axis(freq)
    density = _vector("density", density)
    _same_length(freq, density, "density")
    if np.any(density < 0):
        raise MeasureError("density is negative, so it is not a V/sqrt(Hz) spectrum")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if not f_low < f_high:
        raise MeasureError("f_low %g Hz is not below f_high %g Hz" % (f_low, f_high))

    # Band edges may sit a rounding error outside printed frequencies
    tolerance = 1e-9
    if f_low < freq[0] * (1 - tolerance) or f_high > freq[-1] * (1 + tolerance):
        raise MeasureError("band %g to %g Hz is outside the data, %g to %g Hz"
                           % (f_low, f_high, freq[0], freq[-1]))
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    # Power density on the band, edges by log-log interpolation
    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    if np.all(power > 0):
        values = np.exp(np.interp(np.log(points), np.log(freq), np.log(power)))
    else:
        values = np.interp(points, freq, power)

    # Exact on power-law segments, trapezoid where the density touches zero
    total = 0.0
    for f1, f2, p1, p2 in zip(points, points[1:], values, values[1:]):
        if p1 > 0 and p2 > 0:
            total += _power_law(f1, f2, p1, p2)
        else:
            total += 0.5 * (p1 + p2) * (f2 - f1)
    return float(np.sqrt(total))


# SAMPLED AND TRANSIENT WAVEFORMS

def thd(samples, fs, f0, harmonics=5, tolerance=1e-4):
    samples = _vector("samples", samples)
    fs = _scalar("fs", fs)
    f0 = _scalar("f0", f0)
    if isinstance(harmonics, bool) or int(harmonics) != harmonics or harmonics < 2:
        raise MeasureError("harmonics %r must be an integer of 2 or more" % (harmonics,))
    harmonics = int(harmonics)
    if not f0 < fs / 2:
        raise MeasureError("f0 %g Hz is not below half of fs %g Hz" % (f0, fs))

    size = samples.size
    cycles = f0 * size / fs
    if cycles < 1 - tolerance:
        raise MeasureError("record of %d samples is shorter than one period" % size)
    if abs(cycles - round(cycles)) > tolerance:
        raise MeasureError("record holds %.6f periods, not a whole number, so it is not coherent" % cycles)
    cycles = int(round(cycles))

    # Harmonic bins, folded about fs/2
    bins = []
    for order in range(1, harmonics + 1):
        index = (order * cycles) % size
        bins.append(min(index, size - index))
    if 0 in bins or len(set(bins)) != len(bins):
        raise MeasureError("record too short: harmonics up to %d share bins %s" % (harmonics, bins))

    # A tone folded onto fs/2 reads by its sampling phase, not its amplitude
    if 2 * max(bins) == size:
        raise MeasureError("a harmonic falls at exactly fs/2")

    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[bins[0]]
    if fundamental == 0:
        raise MeasureError("no signal at f0")
    distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2))
    if distortion == 0:
        return float("-inf")
    return float(20 * np.log10(distortion / fundamental))


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase: float  # rad, of v = amplitude cos(2 pi f t + phase)


def tone(time, v, f, periods):
    time = _axis("time", time, strict=False)
    v = _vector("v", v)
    _same_length(time, v, "v")
    f = _scalar("f", f)
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise MeasureError("periods %r must be a whole number of 1 or more" % (periods,))

    span = periods / f
    start = time[-1] - span
    if start < time[0] - 1e-12 * span:
        raise MeasureError("record of %g s is shorter than %d periods (%g s)" % (time[-1] - time[0], periods, span))
    start = max(start, time[0])

    inside = time > start
    window = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, v)], v[inside]))
    if window.size < 8 * periods:
        raise MeasureError("%d samples over %d periods, too coarse for a Fourier coefficient"
                           % (window.size, periods))

    product = values * np.exp(-2j * np.pi * f * window)
    coefficient = 2 / span * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(window))
    return Tone(float(np.abs(coefficient)), float(np.angle(coefficient)))


@dataclass(frozen=True)
class Ring:
    period: float  # s, mean over the counted cycles
    crossings: np.ndarray  # rising threshold crossings, s
    amplitudes: np.ndarray  # half peak-to-peak of each cycle between crossings

    @property
    def frequency(self):
        return 1 / self.period

    def amplitude_at(self, moment):
        index = int(np.searchsorted(self.crossings, moment, side="right")) - 1
        if not 0 <= index < self.amplitudes.size:
            raise MeasureError("%g s is outside the counted cycles" % moment)
        return float(self.amplitudes[index])


def oscillation(time, v, threshold=0.0, start=None, stop=None):
    time = _axis("time", time, strict=False)
    v = _vector("v", v)
    _same_length(time, v, "v")
    threshold = _scalar("threshold", threshold, positive=False)

    lower = time[0] if start is None else _scalar("start", start, positive=False)
    upper = time[-1] if stop is None else _scalar("stop", stop, positive=False)
    keep = (time >= lower) & (time <= upper)
    time, v = time[keep], v[keep]
    if time.size < 3:
        raise MeasureError("fewer than three samples between %g and %g s" % (lower, upper))

    above = v > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size < 2:
        raise MeasureError("fewer than two rising crossings of %g V, so no whole cycle" % threshold)
    fraction = (threshold - v[rising]) / (v[rising + 1] - v[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])

    amplitudes = np.array([0.5 * np.ptp(v[first + 1:last + 1])
                           for first, last in zip(rising, rising[1:])])
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    return Ring(float(period), crossings, amplitudes)


# HELD SAMPLES AND TWO-TONE RECORDS

# A sample is read just before the edge that opens the switch, where the top plate still follows the
# output. The reset to mid-supply comes 10 ns after that edge.
HOLD_LEAD = 1e-9


@dataclass(frozen=True)
class Held:
    moments: np.ndarray  # s
    values: np.ndarray
    amplitude: float
    phase: float  # rad, of v = amplitude cos(2 pi f t + phase) at the sample moments


def held_samples(time, held, begin, rate, track, count, f, tolerance=1e-6):
    """count samples of a sampler whose tracking phases start at begin plus whole periods, and the tone
    at f in them by a coherent DFT."""
    time = _axis("time", time, strict=False)
    held = _vector("held", held)
    _same_length(time, held, "held")
    begin = _scalar("begin", begin, positive=False)
    rate = _scalar("rate", rate)
    track = _scalar("track", track)
    f = _scalar("f", f)
    if isinstance(count, bool) or int(count) != count or count < 2:
        raise MeasureError("count %r must be a whole number of 2 or more" % (count,))
    count = int(count)
    if not HOLD_LEAD < track <= 1 / rate:
        raise MeasureError("track %g s does not fit in a sampling period of %g s" % (track, 1 / rate))

    cycles = f * count / rate
    if cycles < 1 - tolerance:
        raise MeasureError("%d samples are shorter than one period of %g Hz" % (count, f))
    if abs(cycles - round(cycles)) > tolerance:
        raise MeasureError("%d samples hold %.6f periods of %g Hz, so they are not coherent" % (count, cycles, f))
    if 2 * round(cycles) >= count:
        raise MeasureError("%g Hz is not below half the rate %g Hz" % (f, rate))

    moments = begin + np.arange(count) / rate + track - HOLD_LEAD
    if moments[0] < time[0]:
        raise MeasureError("record starts at %g s, after the first sample" % time[0])
    if moments[-1] > time[-1]:
        raise MeasureError("record ends at %g s, before the last sample" % time[-1])
    values = np.interp(moments, time, held)

    coefficient = 2 / count * np.sum(values * np.exp(-2j * np.pi * f * moments))
    return Held(moments, values, float(np.abs(coefficient)), float(np.angle(coefficient)))


def tone_thd(time, v, f, periods, orders=(2, 3, 4, 5)):
    """THD of the tone at f in a continuous record, from the harmonics of the orders given, each by
    tone over the same last periods."""
    if isinstance(orders, (str, bytes)) or len(orders) == 0:
        raise MeasureError("orders %r must be a list of harmonic orders" % (orders,))
    for order in orders:
        if isinstance(order, bool) or int(order) != order or order < 2:
            raise MeasureError("harmonic order %r must be a whole number of 2 or more" % (order,))
    if len(set(orders)) != len(orders):
        raise MeasureError("harmonic orders %r repeat" % (orders,))

    fundamental = tone(time, v, f, periods).amplitude
    if fundamental == 0:
        raise MeasureError("no signal at %g Hz" % f)
    distortion = np.sqrt(sum(tone(time, v, int(order) * f, int(order) * periods).amplitude ** 2
                             for order in orders))
    if distortion == 0:
        return float("-inf")
    return float(20 * np.log10(distortion / fundamental))

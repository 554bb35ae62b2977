import json
import os

import numpy as np
import pytest

from kaupass.measure import (MeasureError, _biquad, _biquad_derivatives, attenuation, f3db, fit_biquad, noise_rms,
                             oscillation, thd, tone)
from signals import lowpass, lowpass_notch

with open(os.path.join(os.path.dirname(__file__), "cases", "measure.json")) as handle:
    CASES = json.load(handle)
with open(os.path.join(os.path.dirname(__file__), "cases", "fit.json")) as handle:
    FITS = json.load(handle)

FREQ = np.logspace(2, 7, 501)


def names(cases):
    return [case["name"] for case in cases]


def response(case, freq=FREQ):
    if case["kind"] == "pole":
        return 1 / (1 + 1j * freq / case["fp"])
    if case["kind"] == "lowpass":
        return lowpass(freq, case["fp"], case["q"])
    return lowpass_notch(freq, case["fp"], case["q"], case["fz"], case["k"])


# -3 DB FREQUENCY

@pytest.mark.parametrize("case", CASES["f3db"], ids=names(CASES["f3db"]))
@pytest.mark.parametrize("form", ["complex", "magnitude"])
def test_f3db(case, form):
    h = response(case)
    h = np.abs(h) if form == "magnitude" else h
    assert f3db(FREQ, h) == pytest.approx(case["hz"], rel=case["tolerance"])


def test_f3db_against_lowest_frequency_gain():
    butterworth = next(case for case in CASES["f3db"] if case["name"].startswith("Butterworth"))
    h = 0.5 * response(butterworth)
    assert f3db(FREQ, h) == pytest.approx(1e5, rel=2e-3)
    assert f3db(FREQ, -h) == pytest.approx(1e5, rel=2e-3)


def test_f3db_first_crossing():
    # A sharp resonance at 1 MHz lifts the response back above the limit
    h = 1 / (1 + 1j * FREQ / 10e3) * lowpass(FREQ, 1e6, 1000)
    assert np.abs(h[np.argmin(np.abs(FREQ - 1e6))]) > 1
    assert f3db(FREQ, h) == pytest.approx(10e3, rel=2e-3)


@pytest.mark.parametrize("freq, h, match", [
    ([], [], "empty"),
    (FREQ, np.ones(FREQ.size), "never falls"),
    (FREQ[:-1], lowpass(FREQ, 1e5, 0.7), "points against"),
    (FREQ[::-1], lowpass(FREQ[::-1], 1e5, 0.7), "increasing"),
    (np.append(FREQ[:10], np.nan), np.ones(11), "NaN"),
    (FREQ, np.where(FREQ > 1e3, np.nan, 1.0), "NaN"),
    (FREQ - 200, lowpass(FREQ, 1e5, 0.7), "positive"),
    (FREQ, 0 * FREQ, "zero gain"),
])
def test_f3db_rejects(freq, h, match):
    with pytest.raises(MeasureError, match=match):
        f3db(freq, h)


# BIQUAD FIT

@pytest.mark.parametrize("case", CASES["biquads"], ids=names(CASES["biquads"]))
def test_fit_biquad(case):
    h = lowpass_notch(FREQ, case["fp"], case["q"], case["fz"], case["k"])
    fit = fit_biquad(FREQ, h)
    assert fit.fp == pytest.approx(case["fp"], rel=1e-6)
    assert fit.q == pytest.approx(case["q"], rel=1e-6)
    assert fit.fz == pytest.approx(case["fz"], rel=1e-6)
    assert fit.k == pytest.approx(case["k"], rel=1e-6)
    assert fit.response(FREQ) == pytest.approx(h, rel=1e-5)
    assert fit.residual < 1e-8


def test_fit_biquad_with_ripple():
    # Errors of a few tenths of a percent, as from a parasitic pole far out, must move fp by
    # about as much
    case = CASES["biquads"][0]
    h = lowpass_notch(FREQ, case["fp"], case["q"], case["fz"], case["k"])
    h = h * (1 + 0.002 * np.cos(np.log(FREQ) * 7))
    fit = fit_biquad(FREQ, h)
    assert fit.fp == pytest.approx(case["fp"], rel=5e-3)
    assert fit.q == pytest.approx(case["q"], rel=1e-2)
    assert fit.fz == pytest.approx(case["fz"], rel=5e-3)
    assert 1e-3 < fit.residual < 3e-3


def test_fit_biquad_lossy_notch():
    # A notch of finite depth (zero Q of 10) and a pole at 4 MHz, on the trim bench's AC grid:
    # the Levy start alone converged to fp 69.7 kHz with Q -0.51 here
    freq = np.logspace(2, 6, 161)
    s = 2j * np.pi * freq
    wp, wz = 2 * np.pi * 88.07e3, 2 * np.pi * 486e3
    h = 0.033 * (s**2 + s * wz / 10 + wz**2) / (s**2 + s * wp / 0.828 + wp**2) / (1 + s / (2 * np.pi * 4e6))
    fit = fit_biquad(freq, h)
    assert fit.fp == pytest.approx(88.07e3, rel=0.02)
    assert fit.q == pytest.approx(0.828, rel=0.05)
    assert fit.fz == pytest.approx(486e3, rel=0.02)


# Shapes of the real filter on the trim bench's grid (ac dec 40 100 2meg, fitted up to 1 MHz):
# finite notch depth and poles beyond the biquad from the buffer and the OTAs
def shape_grid():
    grid = FITS["grid"]
    freq = np.geomspace(grid["start"], grid["stop"], grid["points"])
    return freq, freq <= grid["band"]


def shape_response(case, freq):
    s = 2j * np.pi * freq
    wp, wz = 2 * np.pi * case["fp"], 2 * np.pi * case["fz"]
    h = case["gain"] * wp**2 / wz**2 * (s**2 + s * wz / case["qz"] + wz**2) / (s**2 + s * wp / case["q"] + wp**2)
    for pole in case["poles"]:
        h = h / (1 + s / (2 * np.pi * pole))
    return h


@pytest.mark.parametrize("case", FITS["shapes"], ids=names(FITS["shapes"]))
@pytest.mark.parametrize("sign", [1, -1], ids=["as built", "inverted"])
def test_fit_biquad_shapes(case, sign):
    freq, band = shape_grid()
    h = sign * shape_response(case, freq)
    for at, expected in case["gain_db"].items():
        assert 20 * np.log10(np.interp(float(at), freq, np.abs(h))) == pytest.approx(expected, abs=0.06)
    fit = fit_biquad(freq[band], h[band])
    assert fit.fp == pytest.approx(case["fp"], rel=case["fp_tolerance"])
    assert fit.q == pytest.approx(case["q"], rel=case["q_tolerance"])
    assert fit.fz == pytest.approx(case["fz"], rel=case["fz_tolerance"])
    assert np.sign(fit.k) == sign
    assert fit.residual < 0.01


@pytest.mark.parametrize("case", FITS["shapes"], ids=names(FITS["shapes"]))
def test_fit_biquad_shapes_mirrored(case):
    # The same shapes with the pole pair in the right half plane: the magnitude is unchanged
    freq, band = shape_grid()
    mirrored = dict(case, q=-case["q"])
    with pytest.raises(MeasureError, match="no stable fit"):
        fit_biquad(freq[band], shape_response(mirrored, freq)[band])


def test_fit_biquad_notch_across_grid():
    # The R13 shape with its notch moved across one grid step, onto and between points
    freq, band = shape_grid()
    case = FITS["shapes"][0]
    for fz in np.geomspace(440e3, 520e3, 9):
        fit = fit_biquad(freq[band], shape_response(dict(case, fz=fz), freq)[band])
        assert fit.fp == pytest.approx(case["fp"], rel=case["fp_tolerance"])
        assert fit.fz == pytest.approx(fz, rel=case["fz_tolerance"])


def test_fit_biquad_rejects_right_half_plane_poles():
    s = 2j * np.pi * FREQ
    wp, wz = 2 * np.pi * 92.7e3, 2 * np.pi * 510e3
    h = 0.033 * (s**2 + wz**2) / (s**2 - s * wp / 0.8 + wp**2)
    with pytest.raises(MeasureError, match="no stable fit"):
        fit_biquad(FREQ, h)


@pytest.mark.parametrize("freq, h, match", [
    (FREQ, np.abs(lowpass_notch(FREQ, 92.7e3, 0.8, 510e3, 0.033)), "complex"),
    (FREQ[:4], lowpass_notch(FREQ[:4], 92.7e3, 0.8, 510e3, 0.033), "fewer than 5"),
    (FREQ, np.where(FREQ > 1e5, np.nan, 1 + 0j), "NaN"),
    (FREQ, lowpass_notch(FREQ[:-1], 92.7e3, 0.8, 510e3, 0.033), "points against"),
    (FREQ, np.zeros(FREQ.size, dtype=complex), "zero everywhere"),
    (FREQ, lowpass(FREQ, 92.7e3, 0.8) * (1 + (FREQ / 510e3) ** 2), "no complex pole pair and notch"),
])
def test_fit_biquad_rejects(freq, h, match):
    with pytest.raises(MeasureError, match=match):
        fit_biquad(freq, h)


# ATTENUATION

def test_attenuation():
    case = CASES["attenuation"]
    h = lowpass_notch(FREQ, case["fp"], case["q"], case["fz"], case["k"])
    assert attenuation(FREQ, h) == pytest.approx(case["db"], abs=0.05)
    assert attenuation(FREQ, h, f_ref=500e3, f_stop=1e3) == pytest.approx(-case["db"], abs=0.05)


def test_attenuation_on_grid():
    case = CASES["attenuation"]
    freq = np.array([1e2, 1e3, 1e4, 1e5, 5e5, 1e6])
    h = lowpass_notch(freq, case["fp"], case["q"], case["fz"], case["k"])
    assert attenuation(freq, h) == pytest.approx(case["db"], abs=1e-4)
    assert attenuation(freq, np.abs(h)) == pytest.approx(case["db"], abs=1e-4)


def test_attenuation_one_pole():
    h = 1 / (1 + 1j * FREQ / 1e3)
    expected = 10 * np.log10((1 + 500.0**2) / 2)
    assert attenuation(FREQ, h) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("f_ref, f_stop, match", [
    (1e3, 2e7, "outside"), (50, 500e3, "outside"), (0, 500e3, "positive"), (1e3, float("nan"), "finite"),
])
def test_attenuation_rejects(f_ref, f_stop, match):
    with pytest.raises(MeasureError, match=match):
        attenuation(FREQ, lowpass(FREQ, 1e5, 0.8), f_ref=f_ref, f_stop=f_stop)


def test_attenuation_rejects_garbled():
    with pytest.raises(MeasureError, match="empty"):
        attenuation([], [])
    with pytest.raises(MeasureError, match="NaN"):
        attenuation(FREQ, np.where(FREQ == FREQ[100], np.nan, 1.0))


# NOISE

def density(case, freq):
    if case["kind"] == "white":
        return np.full(freq.size, case["density"])
    if case["kind"] == "pole":
        return case["density"] / np.sqrt(1 + (freq / case["corner"]) ** 2)
    return case["density"] / np.sqrt(freq)


@pytest.mark.parametrize("case", CASES["noise"], ids=names(CASES["noise"]))
@pytest.mark.parametrize("points", [41, 401], ids=["10 per decade", "100 per decade"])
def test_noise_rms(case, points):
    freq = np.logspace(1, 7, 6 * (points - 1) // 4 + 1)
    assert noise_rms(freq, density(case, freq)) == pytest.approx(case["vrms"], rel=2e-3)


def test_noise_band_edges_between_points():
    freq = np.array([50.0, 1e3, 1e5, 1e6])
    assert noise_rms(freq, np.full(4, 1e-8)) == pytest.approx(4.4710178e-6, rel=1e-9)


def test_noise_with_zero_density():
    freq = np.linspace(0, 400e3, 401)[1:]
    values = np.where(freq < 100e3, 1e-8, 0.0)
    assert noise_rms(freq, values, f_low=1e3) == pytest.approx(1e-8 * np.sqrt(98.5e3), rel=1e-9)


@pytest.mark.parametrize("freq, values, band, match", [
    (np.logspace(2.5, 6, 50), np.full(50, 1e-8), (100, 200e3), "outside"),
    (np.logspace(1, 5, 50), np.full(50, 1e-8), (100, 200e3), "outside"),
    (np.logspace(1, 6, 50), np.full(50, 1e-8), (200e3, 100), "not below"),
    (np.logspace(1, 6, 50), np.full(50, -1e-8), (100, 200e3), "negative"),
    (np.logspace(1, 6, 50), np.append(np.full(49, 1e-8), np.nan), (100, 200e3), "NaN"),
    (np.logspace(1, 6, 50), np.full(49, 1e-8), (100, 200e3), "points against"),
    ([], [], (100, 200e3), "empty"),
])
def test_noise_rejects(freq, values, band, match):
    with pytest.raises(MeasureError, match=match):
        noise_rms(freq, values, *band)


# THD

def sine_record(harmonics, size=1000, fs=1e6, f0=10e3, amplitude=0.1, offset=0.9):
    moment = np.arange(size) / fs
    samples = offset + amplitude * np.sin(2 * np.pi * f0 * moment + 0.3)
    for order, relative in harmonics.items():
        samples += amplitude * relative * np.sin(2 * np.pi * int(order) * f0 * moment + 0.1 * int(order))
    return samples


@pytest.mark.parametrize("case", CASES["thd"], ids=names(CASES["thd"]))
def test_thd(case):
    assert thd(sine_record(case["harmonics"]), 1e6, 10e3) == pytest.approx(case["dbc"], abs=1e-3)


def test_thd_folds_harmonics_above_half_fs():
    # 3 x 170 kHz = 510 kHz lands on 490 kHz at 1 MS/s
    samples = sine_record({"3": 0.01}, size=100, f0=170e3)
    assert thd(samples, 1e6, 170e3, harmonics=3) == pytest.approx(-40.0, abs=1e-3)


def test_thd_pure_sine():
    assert thd(sine_record({}), 1e6, 10e3) < -200


@pytest.mark.parametrize("samples, fs, f0, match", [
    (sine_record({}, size=1000, f0=10.001e3), 1e6, 10.001e3, "coherent"),
    (sine_record({}, size=1000), 1e6, 10.2e3, "coherent"),
    (sine_record({}, size=50), 1e6, 10e3, "shorter than one period"),
    (sine_record({}, size=8), 1e6, 125e3, "share bins"),
    (sine_record({}, size=1000), 1e6, 100e3, "fs/2"),
    (np.append(sine_record({})[:-1], np.nan), 1e6, 10e3, "NaN"),
    ([], 1e6, 10e3, "empty"),
    (sine_record({}), 0, 10e3, "positive"),
    (sine_record({}), 1e6, 600e3, "half of fs"),
    (np.full(1000, 0.9), 1e6, 10e3, "no signal"),
])
def test_thd_rejects(samples, fs, f0, match):
    with pytest.raises(MeasureError, match=match):
        thd(samples, fs, f0)


# TONE

def uneven_time(stop, points, seed=2):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def test_tone():
    time = uneven_time(2e-3, 40000)
    v = 0.9 + 0.2 * np.cos(2 * np.pi * 10e3 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 500e3 * time - 1.2)
    low = tone(time, v, 10e3, 10)
    high = tone(time, v, 500e3, 100)
    assert low.amplitude == pytest.approx(0.2, rel=1e-4)
    assert low.phase == pytest.approx(0.7, abs=1e-3)
    assert high.amplitude == pytest.approx(0.05, rel=1e-3)
    assert high.phase == pytest.approx(-1.2, abs=1e-2)


def test_tone_sine_phase():
    time = uneven_time(1e-3, 20000)
    result = tone(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 5)
    assert result.amplitude == pytest.approx(1, rel=1e-4)
    assert result.phase == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_takes_end_of_record():
    time = uneven_time(2e-3, 40000)
    amplitude = np.where(time < 1e-3, 1.0, 2.0)
    v = amplitude * np.cos(2 * np.pi * 10e3 * time)
    assert tone(time, v, 10e3, 8).amplitude == pytest.approx(2, rel=1e-4)
    assert tone(time, v, 10e3, 20).amplitude == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("change, match", [
    ("25 periods", "shorter than 25 periods"),
    ("half periods", "whole number"),
    ("no periods", "whole number"),
    ("zero frequency", "positive"),
    ("undersampled", "too coarse"),
    ("nan", "NaN"),
    ("time reversed", "increasing"),
    ("short", "points against"),
    ("one instant", "spans nothing"),
])
def test_tone_rejects(change, match):
    time = uneven_time(2e-3, 4000)
    v = np.cos(2 * np.pi * 10e3 * time)
    arguments = {"time": time, "v": v, "f": 10e3, "periods": 10}
    if change == "25 periods":
        arguments["periods"] = 25
    elif change == "half periods":
        arguments["periods"] = 2.5
    elif change == "no periods":
        arguments["periods"] = 0
    elif change == "zero frequency":
        arguments["f"] = 0
    elif change == "undersampled":
        arguments["f"] = 5e6
    elif change == "nan":
        arguments["v"] = np.where(time > 1e-3, np.nan, v)
    elif change == "time reversed":
        arguments["time"] = time[::-1]
    elif change == "short":
        arguments["v"] = v[:-1]
    elif change == "one instant":
        arguments["time"] = np.zeros(time.size)
    with pytest.raises(MeasureError, match=match):
        tone(**arguments)


# RING

def ring(frequency=92.7e3, start=0.02, growth=1.5, cycles=20, offset=0.0, seed=3):
    stop = cycles / frequency
    time = uneven_time(stop, 200 * cycles, seed)
    rate = np.log(growth) / stop
    return time, offset + start * np.exp(rate * time) * np.sin(2 * np.pi * frequency * time)


def test_oscillation():
    time, v = ring()
    result = oscillation(time, v)
    assert result.period == pytest.approx(1 / 92.7e3, rel=1e-5)
    assert result.frequency == pytest.approx(92.7e3, rel=1e-5)
    assert result.crossings.size == 20
    assert result.amplitudes[0] == pytest.approx(0.02 * 1.5 ** (0.5 / 20), rel=2e-3)
    assert result.amplitudes[-1] == pytest.approx(0.02 * 1.5 ** (18.5 / 20), rel=2e-3)


def test_oscillation_window_and_threshold():
    time, v = ring(offset=0.9)
    period = 1 / 92.7e3
    result = oscillation(time, v, threshold=0.9, start=5.5 * period, stop=15.5 * period)
    assert result.crossings[0] == pytest.approx(6 * period, rel=1e-5)
    assert result.crossings.size == 10
    assert result.amplitude_at(6.5 * period) == pytest.approx(0.02 * 1.5 ** (6.5 / 20), rel=2e-3)
    assert result.amplitude_at(14.5 * period) == pytest.approx(0.02 * 1.5 ** (14.5 / 20), rel=2e-3)
    with pytest.raises(MeasureError, match="outside"):
        result.amplitude_at(3 * period)


def test_oscillation_repeated_time_points():
    time, v = ring()
    time = np.insert(time, 500, time[500])
    v = np.insert(v, 500, v[500])
    assert oscillation(time, v).period == pytest.approx(1 / 92.7e3, rel=1e-5)


def test_oscillation_decaying():
    time, v = ring(growth=0.5)
    result = oscillation(time, v)
    assert result.amplitudes[0] > result.amplitudes[-1]
    assert result.amplitudes[-1] == pytest.approx(0.02 * 0.5 ** (18.5 / 20), rel=2e-3)


@pytest.mark.parametrize("change, match", [
    ("flat", "fewer than two rising"),
    ("threshold above", "fewer than two rising"),
    ("nan", "NaN"),
    ("short", "points against"),
    ("window", "fewer than three samples"),
    ("empty", "empty"),
])
def test_oscillation_rejects(change, match):
    time, v = ring()
    arguments = {"time": time, "v": v}
    if change == "flat":
        arguments["v"] = np.zeros(time.size)
    elif change == "threshold above":
        arguments["threshold"] = 0.5
    elif change == "nan":
        arguments["v"] = np.where(time > time[100], np.nan, v)
    elif change == "short":
        arguments["v"] = v[:-1]
    elif change == "window":
        arguments.update(start=time[10], stop=time[11])
    elif change == "empty":
        arguments = {"time": [], "v": []}
    with pytest.raises(MeasureError, match=match):
        oscillation(**arguments)


def test_fit_biquad_derivatives():
    # The fit's exact derivatives against central differences of the form itself, one parameter
    # at a time; a wrong sign or a factor of 2 in any column is far outside the tolerance
    case = FITS["derivatives"]
    parameters = np.array(case["parameters"])
    s = 1j * np.array(case["frequencies"])
    exact = _biquad_derivatives(parameters, s)
    for column in range(parameters.size):
        step = np.zeros(parameters.size)
        step[column] = 1e-6
        differenced = (_biquad(parameters + step, s) - _biquad(parameters - step, s)) / 2e-6
        assert exact[:, column] == pytest.approx(differenced, rel=case["relative_tolerance"])

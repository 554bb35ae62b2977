import json
import os

import numpy as np
import pytest

from kaupass.frame import (CLOCK_HZ, FrameError, count_from_frequency, decode, encode,
                           frequency_from_count, replay, sample)
from signals import CLOCK_PERIOD, EDGE, frame_waveform, framed, ring_waveform

with open(os.path.join(os.path.dirname(__file__), "cases", "frame.json")) as handle:
    CASES = json.load(handle)


def names(cases):
    return [case.get("name", str(case.get("count"))) for case in cases]


# ENCODE AND FREQUENCY

@pytest.mark.parametrize("case", CASES["encoded"], ids=names(CASES["encoded"]))
def test_encode(case):
    assert encode(case["count"]) == case["bits"]


@pytest.mark.parametrize("count", [-1, 4096, 12.5, True, "1381"])
def test_encode_rejects(count):
    with pytest.raises(ValueError):
        encode(count)


@pytest.mark.parametrize("case", CASES["frequency"], ids=names(CASES["frequency"]))
def test_frequency(case):
    assert frequency_from_count(case["count"]) == pytest.approx(case["hz"], rel=1e-6)
    assert count_from_frequency(case["hz"]) == pytest.approx(case["count"], rel=1e-6)


@pytest.mark.parametrize("count", [0, 4095, -3, 1381.5])
def test_frequency_rejects(count):
    with pytest.raises(ValueError):
        frequency_from_count(count)


# DECODE

@pytest.mark.parametrize("case", CASES["decoded"], ids=names(CASES["decoded"]))
def test_decode(case):
    waves = frame_waveform(*framed(encode(case["count"])), vdd=case["vdd"])
    assert decode(*waves, vdd=case["vdd"]) == case["count"]


def test_decode_threshold_follows_vdd():
    waves = frame_waveform(*framed(encode(1381)), vdd=1.62)
    assert decode(*waves, vdd=1.62) == 1381
    with pytest.raises(FrameError, match="no falling edge"):
        decode(*waves, vdd=3.6)


def test_samples_at_falling_edges():
    sdo, done = framed(encode(1381))
    time, clk, sdo_wave, done_wave = frame_waveform(sdo, done)
    edges, sdo_bits, done_bits = sample(time, clk, sdo_wave, done_wave, 1.8)
    expected = np.arange(len(sdo)) * CLOCK_PERIOD + CLOCK_PERIOD / 2 + EDGE / 2
    assert edges == pytest.approx(expected, abs=1e-12)
    assert list(sdo_bits) == sdo
    assert list(done_bits) == done


def test_first_of_two_frames():
    first_sdo, first_done = framed(encode(1381))
    second_sdo, second_done = framed(encode(1105))
    waves = frame_waveform(first_sdo + second_sdo, first_done + second_done)
    assert decode(*waves, vdd=1.8, first=True) == 1381
    with pytest.raises(FrameError, match="2 frames"):
        decode(*waves, vdd=1.8)


def garble(name):
    bits = encode(1381)
    sdo, done = framed(bits)
    if name == "parity":
        sdo[4 + 13] ^= 1
    elif name == "start bit":
        sdo[4] = 0
    elif name == "13 bits":
        sdo, done = framed(bits[:13])
    elif name == "15 bits":
        sdo, done = framed(bits + [0])
    elif name == "no frame":
        done = [0] * len(done)
    elif name == "two frames":
        extra_sdo, extra_done = framed(bits)
        sdo, done = sdo + extra_sdo, done + extra_done
    elif name == "done one clock late":
        done = [0] + done[:-1]
    elif name == "cut at start":
        sdo, done = sdo[4:], done[4:]
    elif name == "cut at end":
        sdo, done = sdo[:-4], done[:-4]
    time, clk, sdo_wave, done_wave = frame_waveform(sdo, done)
    if name == "empty":
        time, clk, sdo_wave, done_wave = [], [], [], []
    elif name == "unequal lengths":
        done_wave = done_wave[:-1]
    elif name == "NaN in sdo":
        sdo_wave = sdo_wave.copy()
        sdo_wave[len(sdo_wave) // 2] = np.nan
    elif name == "time reversed":
        time = time.copy()
        middle = len(time) // 2
        time[middle], time[middle + 1] = time[middle + 1], time[middle]
    elif name == "no clock":
        clk = np.zeros_like(clk)
    elif name == "text in clk":
        clk = ["high"] * len(time)
    return time, clk, sdo_wave, done_wave


@pytest.mark.parametrize("case", CASES["garbled"], ids=names(CASES["garbled"]))
def test_decode_rejects(case):
    with pytest.raises(FrameError, match=case["match"]):
        decode(*garble(case["name"]), vdd=1.8)


def test_frame_error_is_value_error():
    assert issubclass(FrameError, ValueError)


@pytest.mark.parametrize("vdd", [0, -1.8, float("nan")])
def test_decode_rejects_supply(vdd):
    with pytest.raises(FrameError, match="vdd"):
        decode(*frame_waveform(*framed(encode(1381))), vdd=vdd)


def test_clock_rate():
    assert CLOCK_PERIOD == pytest.approx(1 / CLOCK_HZ)


# REPLAY FROM THE RING

RING_PERIOD = 10.85e-6


def test_replay_counts_eight_periods():
    edges = 2e-6 + RING_PERIOD * np.arange(11)
    waves = ring_waveform(edges, 2e-6 + 11 * RING_PERIOD)
    assert replay(*waves, start=1e-6, vdd=1.8) == pytest.approx(8 * RING_PERIOD / CLOCK_PERIOD, abs=1)


def test_replay_starts_at_second_edge_after_start():
    # Periods grow by 1 us each, so the choice of edges shows in the count
    periods = 10e-6 + 1e-6 * np.arange(12)
    edges = 1e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    waves = ring_waveform(edges, edges[-1] + 5e-6)
    expected = (edges[10] - edges[2]) / CLOCK_PERIOD  # edge 0 falls before start
    assert replay(*waves, start=2e-6, vdd=1.8) == pytest.approx(expected, abs=1)


def test_replay_threshold_follows_vdd():
    edges = 2e-6 + RING_PERIOD * np.arange(11)
    waves = ring_waveform(edges, 2e-6 + 11 * RING_PERIOD, vdd=1.62)
    assert replay(*waves, start=1e-6, vdd=1.62) == pytest.approx(8 * RING_PERIOD / CLOCK_PERIOD, abs=1)
    with pytest.raises(FrameError, match="rising edges"):
        replay(*waves, start=1e-6, vdd=3.6)


@pytest.mark.parametrize("name", ["nine edges", "NaN in osc", "unequal lengths", "start not a time"])
def test_replay_rejects(name):
    count = 9 if name == "nine edges" else 11
    edges = 2e-6 + RING_PERIOD * np.arange(count)
    time, clk, osc = ring_waveform(edges, 2e-6 + count * RING_PERIOD)
    start = 1e-6
    if name == "NaN in osc":
        osc[len(osc) // 2] = np.nan
    elif name == "unequal lengths":
        osc = osc[:-1]
    elif name == "start not a time":
        start = float("nan")
    with pytest.raises(FrameError):
        replay(time, clk, osc, start=start, vdd=1.8)

import json
import os
import sys

import numpy as np
import pytest

from kaupass import spicelog
from kaupass.measure import MeasureError, held_samples, tone_thd

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import function  # noqa: E402
import idd  # noqa: E402
import thd_post  # noqa: E402
import buffer_thd_post  # noqa: E402

with open(os.path.join(os.path.dirname(__file__), "cases", "function.json")) as handle:
    CASES = json.load(handle)

RATE = 1e6
TRACK = 500e-9
RESET_DELAY = 10e-9  # from the end of tracking to the reset of the top plate
TONE_HZ = 1e4


def names(cases):
    return [case["name"] for case in cases]


def grid(stop, seed=1):
    """Uneven time steps of 1 to 4 ns, with points on either side of every switch edge."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(1e-9, 4e-9, int(stop / 2.5e-9) + 100))
    return np.concatenate(([0.0], time[time < stop], [stop]))


def sampled(time, signal, begin):
    """Top plate of one ADC side: off before begin, tracks the signal, holds it for RESET_DELAY, then
    sits at mid-supply (0) until the next tracking phase."""
    position = np.mod(time - begin, 1 / RATE)
    track_end = time - position + TRACK
    values = np.where(position < TRACK, signal(time), signal(track_end))
    values = np.where(position < TRACK + RESET_DELAY, values, 0.0)
    return np.where(time < begin, 0.0, values)


def sine(amplitude, phase, offset=0.0, third=0.0):
    def signal(time):
        return (offset + amplitude * np.cos(2 * np.pi * TONE_HZ * time + phase)
                + third * np.cos(6 * np.pi * TONE_HZ * time))
    return signal


# HELD SAMPLES
BEGIN = 20e-6


@pytest.mark.parametrize("case", CASES["held"], ids=names(CASES["held"]))
def test_held_samples(case):
    time = grid(130e-6)
    held = sampled(time, sine(case["amplitude"], case["phase"], case["offset"], case["third"]), BEGIN)
    result = held_samples(time, held, BEGIN, RATE, TRACK, 100, TONE_HZ)
    assert result.amplitude == pytest.approx(case["amplitude"], rel=1e-5)

    # a sample 500 ns late moves the phase by 0.031 rad, a half period of the tone by pi
    error = np.angle(np.exp(1j * (result.phase - case["phase"])))
    assert abs(error) < 1e-3
    assert result.moments[0] == pytest.approx(BEGIN + TRACK - 1e-9, abs=1e-15)
    assert np.diff(result.moments) == pytest.approx(np.full(99, 1e-6), abs=1e-15)


def test_held_samples_read_before_the_reset():
    time = grid(130e-6)
    held = sampled(time, sine(0.1, 0.3), BEGIN)
    # a quarter of a sampling period late, the reader lands on the reset top plate
    late = held_samples(time, held, BEGIN + 0.25 / RATE, RATE, TRACK, 100, TONE_HZ)
    assert late.amplitude < 1e-6
    # values are the tracked signal, not its mean over the period
    result = held_samples(time, held, BEGIN, RATE, TRACK, 100, TONE_HZ)
    assert np.ptp(result.values) == pytest.approx(0.2, rel=1e-3)


def test_held_samples_phase_sign():
    time = grid(130e-6)
    early = held_samples(time, sampled(time, sine(0.1, 0.5), BEGIN), BEGIN, RATE, TRACK, 100, TONE_HZ)
    later = held_samples(time, sampled(time, sine(0.1, -0.5), BEGIN), BEGIN, RATE, TRACK, 100, TONE_HZ)
    assert early.phase == pytest.approx(0.5, abs=1e-3)
    assert later.phase == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("change, match", [
    (lambda time, held: (time[time < 118e-6], held[time < 118e-6]), "before the last sample"),
    (lambda time, held: (time[time > 21e-6], held[time > 21e-6]), "after the first sample"),
    (lambda time, held: (time, np.where(np.abs(time - 60e-6) < 5e-9, np.nan, held)), "NaN"),
    (lambda time, held: (time, np.stack([held, held])), "one-dimensional"),
    (lambda time, held: (time, held[:-1]), "points against"),
    (lambda time, held: (time[::-1], held[::-1]), "increasing"),
])
def test_held_samples_garbled(change, match):
    time = grid(130e-6)
    time, held = change(time, sampled(time, sine(0.1, 0.3), BEGIN))
    with pytest.raises(MeasureError, match=match):
        held_samples(time, held, BEGIN, RATE, TRACK, 100, TONE_HZ)


@pytest.mark.parametrize("arguments, match", [
    ((RATE, TRACK, 150, TONE_HZ), "not coherent"),
    ((RATE, TRACK, 50, TONE_HZ), "shorter than one period"),
    ((RATE, TRACK, 100, 5e5), "half the rate"),
    ((RATE, 2e-6, 100, TONE_HZ), "does not fit"),
    ((RATE, TRACK, 1, TONE_HZ), "whole number"),
    ((RATE, TRACK, 100.5, TONE_HZ), "whole number"),
])
def test_held_samples_bad_settings(arguments, match):
    time = grid(130e-6)
    held = sampled(time, sine(0.1, 0.3), BEGIN)
    with pytest.raises(MeasureError, match=match):
        held_samples(time, held, BEGIN, *arguments)


# TWO-TONE RECORD OF THE FUNCTION BENCH
LOW = 2 * np.pi * function.LOW_HZ
HIGH = 2 * np.pi * function.HIGH_HZ
SOURCE = function.TONE_VOLTS


def two_tone_record(case):
    """Buffer output, input and held top plate on the bench's timeline, with known gains."""
    time = grid(function.STOP + 0.1e-6, seed=2)
    after = time >= function.HIGH_ON

    def output(moment):
        moment = np.asarray(moment)
        both = moment >= function.HIGH_ON
        low = case["gain"] * np.where(both, case["compression"], 1.0) * SOURCE * np.cos(LOW * moment + 0.4)
        single = case["single_third"] * np.cos(3 * LOW * moment + 1.0)
        high = case["high"] * SOURCE * np.sin(HIGH * (moment - function.HIGH_ON))
        harmonics = case["second"] * np.cos(2 * LOW * moment) + case["third"] * np.cos(3 * LOW * moment - 0.7)
        # intermodulation on bins 48, 49, 51, 98 and a 1 MHz sampling kick, none on a harmonic
        products = case["intermodulation"] * (np.cos(HIGH * moment - 2 * LOW * moment) + np.cos(HIGH * moment - LOW * moment)
                                              + np.cos(HIGH * moment + LOW * moment) + np.cos(2 * HIGH * moment - 2 * LOW * moment)
                                              + np.cos(2 * HIGH * moment + 0.2))
        # the 500 kHz onset, gone by the record
        onset = 0.3 * np.cos(2 * np.pi * 72e3 * moment) * (moment < function.BOTH)
        return 0.003 + low + np.where(both, high + harmonics + products + onset, single)

    out = output(time)
    source = (SOURCE * np.cos(LOW * time + 0.4)
              + np.where(after, SOURCE * np.sin(HIGH * (time - function.HIGH_ON)), 0.0))
    held = case["held_ratio"] * sampled(time, output, function.SINGLE - function.ADC_LEAD)
    return {"time": time, "out": out, "in": source, "held": held}


@pytest.mark.parametrize("case", CASES["two_tone"], ids=names(CASES["two_tone"]))
def test_two_tone_figures(case):
    figures = function.figures(two_tone_record(case))
    gain, compression = case["gain"], case["compression"]
    assert figures["gain_10k_db"] == pytest.approx(20 * np.log10(case["held_ratio"] * gain), abs=2e-4)
    assert figures["gain_10k_buffer_db"] == pytest.approx(20 * np.log10(gain), abs=2e-4)
    assert figures["compression_10k_db"] == pytest.approx(20 * np.log10(compression), abs=2e-4)
    assert figures["gain_500k_db"] == pytest.approx(20 * np.log10(case["high"]), abs=1e-2)
    assert figures["rejection_500k_db"] == pytest.approx(20 * np.log10(gain * compression / case["high"]), abs=1e-2)

    distortion = np.hypot(case["second"], case["third"]) / (gain * compression * SOURCE)
    assert figures["thd_two_tone_dbc"] == pytest.approx(20 * np.log10(distortion), abs=0.02)
    single = case["held_ratio"] * case["single_third"] / (case["held_ratio"] * gain * SOURCE)
    assert figures["thd_10k_dbc"] == pytest.approx(20 * np.log10(single), abs=0.02)
    assert figures["pin_10k_mv"] == pytest.approx(1e3 * SOURCE, rel=1e-4)
    assert figures["pin_500k_mv"] == pytest.approx(1e3 * SOURCE, rel=1e-3)


def test_compression_in_both_orders():
    squeezed, lifted = (function.figures(two_tone_record(case))["compression_10k_db"] for case in CASES["two_tone"])
    assert squeezed < 0 < lifted


def test_harmonics_clear_of_intermodulation():
    ratio = int(round(function.HIGH_HZ / function.LOW_HZ))
    for high in range(-9, 10):
        for low in range(-9, 10):
            if high and abs(high) + abs(low) <= 9:
                assert abs(high * ratio + low) not in function.ORDERS


def test_tone_thd_known_answer():
    time = np.linspace(0, 2e-4, 40001)
    v = 0.1 * np.sin(LOW * time) + 1e-4 * np.cos(2 * LOW * time) + 3e-4 * np.sin(5 * LOW * time + 1)
    assert tone_thd(time, v, function.LOW_HZ, 1) == pytest.approx(20 * np.log10(np.hypot(1e-4, 3e-4) / 0.1), abs=1e-3)
    assert tone_thd(time, v, function.LOW_HZ, 2, orders=(2,)) == pytest.approx(-60, abs=1e-3)


@pytest.mark.parametrize("orders, match", [((), "list"), ((1, 3), "2 or more"), ((3, 3), "repeat"), ((2.5,), "whole")])
def test_tone_thd_bad_orders(orders, match):
    time = np.linspace(0, 1e-4, 2001)
    with pytest.raises(MeasureError, match=match):
        tone_thd(time, np.sin(LOW * time), function.LOW_HZ, 1, orders)


@pytest.mark.parametrize("change, match", [
    (lambda wave: dict(wave, time=wave["time"][:-2000], out=wave["out"][:-2000], held=wave["held"][:-2000],
                       **{"in": wave["in"][:-2000]}), "does not cover"),
    (lambda wave: dict(wave, held=wave["held"][wave["time"] < 150e-6], time=wave["time"]), "points against"),
    (lambda wave: dict(wave, out=np.where(np.abs(wave["time"] - 250e-6) < 5e-9, np.nan, wave["out"])), "NaN"),
    (lambda wave: dict(wave, out=wave["out"][:-1]), "shape"),
])
def test_two_tone_garbled(change, match):
    with pytest.raises(MeasureError, match=match):
        function.figures(change(two_tone_record(CASES["two_tone"][0])))


def test_two_tone_missing_waveform():
    wave = two_tone_record(CASES["two_tone"][0])
    del wave["held"]
    with pytest.raises(KeyError):
        function.figures(wave)


# THD POST-PROCESSING OF THE THD DECK
SETTLED_DECK = "* deck\n.control\noptran 0 0 0 100n 100u 0\ntran 10n 130u 0 50n\n.endc\n"
SETTLED_LOG = "Note: Transient op started\nNote: Transient op finished successfully\n"
PLAIN_DECK = "* deck\n.control\ntran 10n 130u 0 50n\n.endc\n"


SETTLED_NODES = "cm_a = 0.907744\ncm_b = 0.907729\nbn = 0.629956\nvcm = 0.9\n"


def thd_folder(folder, deck, log, third=10 ** (-50 / 20) * 0.1, stop=130e-6, nodes=SETTLED_NODES):
    time = grid(stop, seed=3)
    held = sampled(time, sine(0.1, 1.2, 0.004, third), thd_post.BEGIN)
    phi = np.where(np.mod(time - thd_post.BEGIN, 1e-6) < TRACK, 1.8, 0.0)
    np.savetxt(os.path.join(folder, "thd.txt"), np.column_stack([time, held, time, phi]))
    for name, text in (("run.sp", deck), ("run.log", log), ("op_thd.txt", nodes)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def test_thd_post_known_answer(tmp_path, monkeypatch, capsys):
    thd_folder(str(tmp_path), SETTLED_DECK, SETTLED_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    thd_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-50, abs=0.01)
    assert float(printed["samples_vpp"]) == pytest.approx(0.2, rel=5e-3)


def test_thd_post_fallback_fails(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), PLAIN_DECK, "Warning: source stepping failed\n" + SETTLED_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicelog.OperatingPointError, match="fallback"):
        thd_post.main()


def test_thd_post_unsettled_node_fails(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), SETTLED_DECK, SETTLED_LOG, nodes=SETTLED_NODES.replace("cm_a = 0.907744", "cm_a = 0.29"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicelog.OperatingPointError, match="cm_a"):
        thd_post.main()


def test_thd_post_missing_nodes_fail(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), SETTLED_DECK, SETTLED_LOG, nodes="cm_a = 0.907744\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicelog.OperatingPointError, match="lacks"):
        thd_post.main()


def test_thd_post_short_record(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), SETTLED_DECK, SETTLED_LOG, stop=120e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="before the last sample"):
        thd_post.main()


def test_thd_post_missing_record(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), SETTLED_DECK, SETTLED_LOG)
    os.remove(os.path.join(str(tmp_path), "thd.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        thd_post.main()


# THD OF THE BUFFER ALONE
def test_buffer_thd_post_known_answer(tmp_path, monkeypatch, capsys):
    second, third = 10 ** (-46 / 20) * 0.1, 10 ** (-50 / 20) * 0.1

    def signal(time):
        return (0.1 * np.cos(2 * np.pi * TONE_HZ * time + 0.4) + second * np.cos(4 * np.pi * TONE_HZ * time)
                + third * np.cos(6 * np.pi * TONE_HZ * time + 1))

    time = grid(130e-6, seed=5)
    phi = np.where(np.mod(time - thd_post.BEGIN, 1e-6) < TRACK, 1.8, 0.0)
    held = sampled(time, signal, thd_post.BEGIN)
    np.savetxt(os.path.join(str(tmp_path), "thd.txt"), np.column_stack([time, held, time, phi]))
    for name, text in (("run.sp", SETTLED_DECK), ("run.log", SETTLED_LOG)):
        with open(os.path.join(str(tmp_path), name), "w") as handle:
            handle.write(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    buffer_thd_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd2_dbc"]) == pytest.approx(-46, abs=0.01)
    assert float(printed["thd_dbc"]) == pytest.approx(10 * np.log10(10 ** -4.6 + 10 ** -5), abs=0.01)


def test_buffer_thd_post_fallback_fails(tmp_path, monkeypatch):
    thd_folder(str(tmp_path), PLAIN_DECK, "Warning: source stepping failed\n" + SETTLED_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicelog.OperatingPointError, match="fallback"):
        buffer_thd_post.main()


# IDLE CURRENT
def test_idle_average_known_answer():
    time = np.concatenate(([0.0], np.sort(np.random.default_rng(4).uniform(0, 100e-6, 30000)), [100e-6]))
    current = 200e-6 + 1e-6 * (time - 90e-6) / 10e-6 + 5e-6 * np.sin(2 * np.pi * 1e6 * time)
    assert idd.average(time, current, 90e-6, 100e-6) == pytest.approx(200.5e-6, rel=1e-4)
    assert idd.average(time, current, 80e-6, 90e-6) == pytest.approx(199.5e-6, rel=1e-4)


@pytest.mark.parametrize("change, match", [
    (lambda time, current: (time[time < 95e-6], current[time < 95e-6]), "does not cover"),
    (lambda time, current: (time, np.where(time > 95e-6, np.nan, current)), "garbled"),
    (lambda time, current: (time, current[:-1]), "garbled"),
])
def test_idle_average_garbled(change, match):
    time = np.linspace(0, 100e-6, 1001)
    time, current = change(time, np.full(time.size, 2e-4))
    with pytest.raises(ValueError, match=match):
        idd.average(time, current, 90e-6, 100e-6)

import json
import os
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from kaupass.loop import (code_law, current_ratio, double_injection, loop_gain, phase_at, phase_margin, read_codes,
                          read_wrdata, voltage_ratio, worst)
from kaupass.measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bench  # noqa: E402
import stability  # noqa: E402

CASES_DIR = os.path.join(os.path.dirname(__file__), "cases")
with open(os.path.join(CASES_DIR, "loop.json")) as handle:
    CASES = json.load(handle)

FREQ = np.logspace(3, 9, 241)  # 40 points a decade, as the core loops
MARGIN_TOLERANCE = 0.05  # deg
UNITY_TOLERANCE = 3e-4


def names(cases):
    return [case["name"] for case in cases]


def poles(freq, gain, poles_hz):
    t = gain * np.ones(len(freq), dtype=complex)
    for pole in poles_hz:
        t /= 1 + 1j * np.asarray(freq) / pole
    return t


def case_gain(case, freq=FREQ):
    return poles(freq, case["gain"], case["poles_hz"])


# PHASE MARGIN

@pytest.mark.parametrize("case", CASES["margins"], ids=names(CASES["margins"]))
def test_margin(case):
    margin = phase_margin(FREQ, case_gain(case))
    assert margin.margin_deg == pytest.approx(case["margin_deg"], abs=MARGIN_TOLERANCE)
    assert margin.unity_hz == pytest.approx(case["unity_hz"], rel=UNITY_TOLERANCE)
    assert margin.crossings == 1


@pytest.mark.parametrize("case", CASES["margins"], ids=names(CASES["margins"]))
@pytest.mark.parametrize("pole", [0, 1, 2])
def test_margin_sees_doubled_pole(case, pole):
    moved = list(case["poles_hz"])
    moved[pole] *= 2
    margin = phase_margin(FREQ, poles(FREQ, case["gain"], moved))
    assert abs(margin.margin_deg - case["margin_deg"]) > 10 * MARGIN_TOLERANCE


@pytest.mark.parametrize("case", CASES["margins"], ids=names(CASES["margins"]))
def test_margin_from_closed_loop(case):
    t = case_gain(case)
    assert loop_gain(t / (1 + t)) == pytest.approx(t, rel=1e-9)
    margin = phase_margin(FREQ, loop_gain(t / (1 + t)))
    assert margin.margin_deg == pytest.approx(case["margin_deg"], abs=MARGIN_TOLERANCE)


def test_margin_past_half_turn_is_negative():
    case = next(case for case in CASES["margins"] if "-200" in case["name"])
    margin = phase_margin(FREQ, case_gain(case))
    assert margin.margin_deg == pytest.approx(-20, abs=MARGIN_TOLERANCE)
    assert margin.margin_deg < 45


def test_check_phase():
    case = CASES["margins"][0]
    expected = -np.degrees(sum(np.arctan(1e3 / pole) for pole in case["poles_hz"]))
    assert phase_margin(FREQ, case_gain(case)).check_phase_deg == pytest.approx(expected, abs=1e-6)


def test_wrong_sign_raises():
    t = -case_gain(CASES["margins"][0])
    with pytest.raises(MeasureError, match="not within 30 deg"):
        phase_margin(FREQ, t)


def test_check_phase_tolerance():
    # Three poles at 10 kHz give -17.1 degrees at 1 kHz
    t = poles(FREQ, 1e4, [1e4, 1e4, 1e4])
    expected = -3 * np.degrees(np.arctan(0.1))
    assert phase_margin(FREQ, t, tolerance_deg=18).check_phase_deg == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasureError, match="not within 17 deg"):
        phase_margin(FREQ, t, tolerance_deg=17)


def test_phase_lead_at_unity_raises():
    # A falling gain whose phase rises to above 0 at unity, as a closed-loop response with a lead
    # that H = T/(1+T) does not describe gives
    t = np.conj(case_gain(CASES["margins"][1]))
    with pytest.raises(MeasureError, match="above 0"):
        phase_margin(FREQ, t)


def test_several_crossings_give_the_smallest_margin():
    # A resonance at 20 MHz lifts the gain back above unity after it fell through it near 7 MHz, and
    # the second fall has the least margin
    resonance, q = 20e6, 5

    def gain(freq):
        s = 1j * np.asarray(freq) / resonance
        return poles(np.atleast_1d(freq), 600, [1e4]) / (1 + s / q + s * s)

    freq = np.logspace(3, 9, 1201)
    margin = phase_margin(freq, gain(freq))
    assert margin.crossings == 3

    brackets = [(5e6, 1e7), (1e7, 2e7), (2e7, 1e8)]
    found = []
    for low, high in brackets:
        unity = brentq(lambda f: abs(gain(f)[0]) - 1, low, high, xtol=1e-3)
        phase = np.degrees(np.unwrap(np.angle(gain(np.append(freq[freq < unity], unity)))))[-1]
        found.append((180 + phase, unity))
    expected, unity = min(found)
    assert found[0][0] > 45 > expected
    assert margin.margin_deg == pytest.approx(expected, abs=0.1)
    assert margin.unity_hz == pytest.approx(unity, rel=1e-3)


def test_never_falls_to_unity_raises():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQ, poles(FREQ, 1e9, [1e4]))


def test_below_unity_at_start_raises():
    with pytest.raises(MeasureError, match="not above unity"):
        phase_margin(FREQ, poles(FREQ, 0.5, [1e6]))


def test_coarse_points_raise():
    freq = np.logspace(3, 9, 7)
    with pytest.raises(MeasureError, match="too coarse"):
        phase_margin(freq, poles(freq, 1e4, [1e5, 1e5, 1e5]))


GOOD = case_gain(CASES["margins"][0])


@pytest.mark.parametrize("freq, t, match", [
    ([], [], "empty"),
    (FREQ, np.where(FREQ > 1e6, np.nan, GOOD), "NaN"),
    (np.where(FREQ > 1e6, np.nan, FREQ), GOOD, "NaN"),
    (FREQ[:-1], GOOD, "points against"),
    (FREQ[::-1], GOOD[::-1], "increasing"),
    (np.sort(np.append(FREQ[:-1], FREQ[100])), GOOD, "increasing"),
    (FREQ, np.column_stack([GOOD, GOOD]), "one-dimensional"),
    (FREQ.reshape(1, -1), GOOD, "one-dimensional"),
    (FREQ, np.where(FREQ > 1e8, 0, GOOD), "zero"),
    (FREQ - 2e3, GOOD, "positive"),
    (FREQ * 10, GOOD, "outside the data"),
    (FREQ, ["a"] * FREQ.size, "not numeric"),
])
def test_margin_rejects(freq, t, match):
    with pytest.raises(MeasureError, match=match):
        phase_margin(freq, t)


@pytest.mark.parametrize("h, match", [
    ([0.5, 1.0], "exactly 1"),
    ([], "empty"),
    ([[0.5, 0.6]], "one-dimensional"),
    ([0.5, np.nan], "NaN"),
])
def test_loop_gain_rejects(h, match):
    with pytest.raises(MeasureError, match=match):
        loop_gain(h)


def test_phase_at():
    case = CASES["margins"][0]
    for hz in (1e3, 2e4, 3e7):
        expected = -np.degrees(sum(np.arctan(hz / pole) for pole in case["poles_hz"]))
        assert phase_at(FREQ, case_gain(case), hz) == pytest.approx(expected, abs=0.02)
    with pytest.raises(MeasureError, match="outside the data"):
        phase_at(FREQ, case_gain(case), 10)


# DOUBLE INJECTION
# A transconductor pulls gm(s) v(sense) out of the driving node, whose own impedance is Rs || Cs, and
# the sense side loads the break with RL || CL. The return ratio is gm (Zs || ZL). The voltage source
# runs from the driving node to the sense node and the current source feeds the driving node, as in
# the stability bench.

GM = 100e-6
SECOND_POLE_HZ = 4e6
RS, CS = 10e6, 5e-12
RL, CL = 1e6, 1e-12


def transconductor(freq):
    s = 2j * np.pi * np.asarray(freq)
    gm = GM / (1 + s / (2 * np.pi * SECOND_POLE_HZ))
    zs = RS / (1 + s * RS * CS)
    zl = RL / (1 + s * RL * CL)
    return gm, zs, zl


def true_return_ratio(freq):
    gm, zs, zl = transconductor(freq)
    return gm * zs * zl / (zs + zl)


def voltage_run(freq, injected=1.0):
    """v(driver) and v(sense) with v(driver) - v(sense) = injected, from KCL at the driving node."""
    gm, zs, zl = transconductor(freq)
    sense = injected / (-1 - zs * gm - zs / zl)
    return sense + injected, sense


def current_run(freq, injected=1.0):
    """Current from the driving node into the sense side, with the voltage source at 0."""
    gm, zs, zl = transconductor(freq)
    node = injected / (gm + 1 / zs + 1 / zl)
    return node / zl


def test_double_injection_is_exact():
    driver, sense = voltage_run(FREQ)
    t = double_injection(voltage_ratio(driver, sense), current_ratio(1.0, current_run(FREQ)))
    assert t == pytest.approx(true_return_ratio(FREQ), rel=1e-9)


def test_double_injection_any_amplitude():
    driver, sense = voltage_run(FREQ, 0.3)
    t = double_injection(voltage_ratio(driver, sense), current_ratio(2e-6, current_run(FREQ, 2e-6)))
    assert t == pytest.approx(true_return_ratio(FREQ), rel=1e-9)


def test_double_injection_margin():
    expected_t = true_return_ratio(FREQ)
    unity = brentq(lambda f: abs(true_return_ratio(f)) - 1, 1e5, 1e8, xtol=1e-3)
    expected = 180 + np.degrees(np.angle(true_return_ratio(unity)))
    driver, sense = voltage_run(FREQ)
    tv = voltage_ratio(driver, sense)
    margin = phase_margin(FREQ, double_injection(tv, current_ratio(1.0, current_run(FREQ))))
    assert margin.margin_deg == pytest.approx(expected, abs=MARGIN_TOLERANCE)
    assert margin.unity_hz == pytest.approx(unity, rel=UNITY_TOLERANCE)
    assert phase_margin(FREQ, expected_t).margin_deg == pytest.approx(expected, abs=MARGIN_TOLERANCE)

    # The load at the break is not negligible, so the voltage injection alone reads the loop wrong
    assert abs(tv[0] / expected_t[0] - 1) > 5
    assert abs(phase_margin(FREQ, tv).margin_deg - expected) > 1


@pytest.mark.parametrize("slip", ["voltage sign", "voltage inverted", "current sign", "current inverted",
                                  "runs swapped"])
def test_double_injection_catches_slips(slip):
    driver, sense = voltage_run(FREQ)
    current = current_run(FREQ)
    tv = voltage_ratio(driver, sense)
    ti = current_ratio(1.0, current)
    wrong = {
        "voltage sign": lambda: double_injection(-tv, ti),
        "voltage inverted": lambda: double_injection(voltage_ratio(sense, driver), ti),
        "current sign": lambda: double_injection(tv, current_ratio(1.0, -current)),
        "current inverted": lambda: double_injection(tv, 1 / ti),
        "runs swapped": lambda: double_injection(voltage_ratio(current, sense), current_ratio(1.0, driver)),
    }[slip]()
    assert np.max(np.abs(wrong / true_return_ratio(FREQ) - 1)) > 0.05


def test_double_injection_with_an_ideal_break():
    # With no load at the break the current ratio is infinite in the limit and T equals Tv
    tv = case_gain(CASES["margins"][0])
    assert double_injection(tv, np.full(FREQ.size, 1e15)) == pytest.approx(tv, rel=1e-9)


@pytest.mark.parametrize("tv, ti, match", [
    ([1.0, 2.0], [1.0], "points against"),
    ([1.0, np.nan], [1.0, 2.0], "NaN"),
    ([], [], "empty"),
    ([1.0, -3.0], [1.0, 1.0], "zero"),
])
def test_double_injection_rejects(tv, ti, match):
    with pytest.raises(MeasureError, match=match):
        double_injection(tv, ti)


@pytest.mark.parametrize("call, match", [
    (lambda: voltage_ratio([1.0, 2.0], [1.0, 0.0]), "zero"),
    (lambda: voltage_ratio([1.0, 2.0], [1.0]), "points against"),
    (lambda: current_ratio(1.0, [0.5, 0.0]), "zero"),
    (lambda: current_ratio(1.0, [0.5, np.inf]), "NaN"),
    (lambda: current_ratio([1.0, 1.0, 1.0], [0.5, 0.2]), "broadcast"),
])
def test_injection_ratios_reject(call, match):
    with pytest.raises((MeasureError, ValueError), match=match):
        call()


# RETURN RATIO FROM THE BENCH'S FILES

def write_wrdata(path, freq, vectors):
    names = " ".join(name + " " + name for name in vectors)
    rows = [[f] + [part for value in values for part in (value.real, value.imag)]
            for f, values in zip(freq, zip(*vectors.values()))]
    np.savetxt(str(path), rows, header="frequency " + names, comments="")


def test_return_ratio_from_files(tmp_path):
    driver, sense = voltage_run(FREQ, stability.INJECTED)
    write_wrdata(tmp_path / "voltage.txt", FREQ, {"vx": driver, "vy": sense})
    write_wrdata(tmp_path / "current.txt", FREQ, {"ixy": current_run(FREQ, stability.INJECTED)})
    freq, t = stability.return_ratio(str(tmp_path / "voltage.txt"), str(tmp_path / "current.txt"))
    assert freq == pytest.approx(FREQ, rel=1e-12)
    assert t == pytest.approx(true_return_ratio(FREQ), rel=1e-9)


def test_return_ratio_needs_one_frequency_axis(tmp_path):
    driver, sense = voltage_run(FREQ)
    write_wrdata(tmp_path / "voltage.txt", FREQ, {"vx": driver, "vy": sense})
    write_wrdata(tmp_path / "current.txt", FREQ * 1.01, {"ixy": current_run(FREQ)})
    with pytest.raises(bench.BenchError, match="different frequencies"):
        stability.return_ratio(str(tmp_path / "voltage.txt"), str(tmp_path / "current.txt"))
    write_wrdata(tmp_path / "current.txt", FREQ[:-1], {"ixy": current_run(FREQ[:-1])})
    with pytest.raises(bench.BenchError, match="different frequencies"):
        stability.return_ratio(str(tmp_path / "voltage.txt"), str(tmp_path / "current.txt"))


def test_return_ratio_missing_or_garbled(tmp_path):
    driver, sense = voltage_run(FREQ)
    write_wrdata(tmp_path / "voltage.txt", FREQ, {"vx": driver, "vy": sense})
    with pytest.raises(MeasureError, match="cannot read"):
        stability.return_ratio(str(tmp_path / "voltage.txt"), str(tmp_path / "absent.txt"))
    write_wrdata(tmp_path / "current.txt", FREQ, {"ixy": current_run(FREQ)})
    with pytest.raises(MeasureError, match="columns"):
        stability.return_ratio(str(tmp_path / "current.txt"), str(tmp_path / "voltage.txt"))


# SENSE GATES ON PORTS OF THEIR OWN

with open(os.path.join(CASES_DIR, "ota_cmbreak.spice")) as handle:
    OTA_TEXT = handle.read()


def elements(text):
    """Element lines of a subcircuit text with continuation lines joined, by lower-case name."""
    joined = "\n".join(text.splitlines()).replace("\n+", " ")
    return {line.split()[0].lower(): line.split() for line in joined.splitlines()
            if line.strip() and not line.startswith(("*", "."))}


def test_cmbreak_moves_the_sense_gates():
    text, moved = stability.cmbreak(OTA_TEXT)
    assert moved == {"outp": "XSENSEP", "outn": "M7"}
    lines = text.splitlines()
    header = [line for line in lines if line.startswith(".subckt")]
    assert header == [".subckt ota_cmbreak inp inn outp outn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd "
                      "vss outp_sense outn_sense"]
    assert lines[-1] == ".ends ota_cmbreak"

    before = OTA_TEXT.split(".subckt ota ")[1].split(".ends ota")[0].split("\n+ vss\n", 1)[1]
    after, original = elements(text), elements(before)
    assert set(after) == set(original)
    assert after["xsensep"][2] == "outp_sense" and after["m7"][2] == "outn_sense"
    for name in set(original) - {"xsensep", "m7"}:
        assert after[name] == original[name]
    assert after["xsensep"][3:] == original["xsensep"][3:]


def test_cmbreak_other_subcircuits_untouched():
    text, _ = stability.cmbreak(OTA_TEXT)
    assert "load" not in text.split("\n", 2)[1] and ".subckt load" not in text and "ota_other" not in text


@pytest.mark.parametrize("edit, match", [
    (("XMPP outp cp foldp", "XMPP foldp outp cp"), "2 MOS gates on outp"),
    (("XREFN cmd vcm dsn", "XREFN cmd outn dsn"), "2 MOS gates on outn"),
    (("XSENSEP vdd outp dsp", "XSENSEP vdd vcm dsp"), "0 MOS gates on outp"),
    (("M7 dsn OUTN vdd", "M7 dsn vcm vdd"), "0 MOS gates on outn"),
    ((".subckt ota inp", ".subckt otb inp"), "0 subcircuits named ota"),
    (("XL1 outp outn vss load\n.ends ota", "XL1 outp outn vss load"), "no .ends"),
    (("vdd\n+ vss\n", "vdd outp_sense\n+ vss\n"), "already has a port outp_sense"),
    (("inp inn outp outn", "inp inn outx outn"), "no port outp"),
])
def test_cmbreak_rejects(edit, match):
    old, new = edit
    assert OTA_TEXT.count(old) == 1
    with pytest.raises(bench.BenchError, match=match):
        stability.cmbreak(OTA_TEXT.replace(old, new))


def test_cmbreak_two_ota_subcircuits_rejected():
    with pytest.raises(bench.BenchError, match="2 subcircuits named ota"):
        stability.cmbreak(OTA_TEXT + OTA_TEXT)


# WORST OF SEVERAL LOOPS

@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst(first, second):
    margins = {name: phase_margin(FREQ, case_gain(CASES["margins"][index]))
               for name, index in (("x", first), ("y", second))}
    name, margin = worst(margins)
    assert name == ("x" if first == 1 else "y")
    assert margin.margin_deg == pytest.approx(CASES["margins"][1]["margin_deg"], abs=MARGIN_TOLERANCE)


def test_worst_of_four_with_negative():
    margins = {"case%d" % k: phase_margin(FREQ, case_gain(case)) for k, case in enumerate(CASES["margins"])}
    assert worst(margins)[0] == "case2"
    assert worst(dict(reversed(list(margins.items()))))[0] == "case2"


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError, match="no loop"):
        worst({})


# WRDATA FILES

def test_read_wrdata():
    freq, vectors = read_wrdata(os.path.join(CASES_DIR, "loop_wrdata.txt"), ["h_a", "h_b"])
    assert freq.size == 201 and freq[0] == 1e3 and freq[-1] == pytest.approx(1e8)
    for name, case in zip(["h_a", "h_b"], CASES["margins"]):
        margin = phase_margin(freq, loop_gain(vectors[name]))
        assert margin.margin_deg == pytest.approx(case["margin_deg"], abs=MARGIN_TOLERANCE)
        assert margin.unity_hz == pytest.approx(case["unity_hz"], rel=UNITY_TOLERANCE)


def test_read_wrdata_names_in_order():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(os.path.join(CASES_DIR, "loop_wrdata.txt"), ["h_b", "h_a"])
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(os.path.join(CASES_DIR, "loop_wrdata.txt"), ["h_a"])


GOOD_LINES = ["1e3 0.9 -0.01 0.8 -0.02", "1e4 0.8 -0.1 0.7 -0.2", "1e5 0.2 -0.4 0.1 -0.3"]


@pytest.mark.parametrize("lines, match", [
    ([], "columns"),
    (["frequency h_a h_a h_b h_b"], "shape"),
    (["frequency h_a h_b"] + GOOD_LINES, "columns"),
    (["frequency h_a h_a h_b h_b"] + [line + " 1" for line in GOOD_LINES], "shape"),
    (["frequency h_a h_a h_b h_b", GOOD_LINES[0], "1e4 0.8 -0.1 0.7"], "cannot read"),
    (["frequency h_a h_a h_b h_b", GOOD_LINES[0], "1e4 0.8 -0.1 0.7 x"], "cannot read"),
    (["frequency h_a h_a h_b h_b", GOOD_LINES[0], "1e4 0.8 nan 0.7 -0.2"], "NaN"),
    (["frequency h_a h_a h_b h_b"] + GOOD_LINES[::-1], "increasing"),
])
def test_read_wrdata_rejects(tmp_path, lines, match):
    path = tmp_path / "loops.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=match):
        read_wrdata(str(path), ["h_a", "h_b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(str(tmp_path / "absent.txt"), ["h_a"])


# CODE LAW

CODES = np.arange(32)
LAW = 7.0 * (30 + CODES) / 44


@pytest.mark.parametrize("case", CASES["code_law"], ids=names(CASES["code_law"]))
def test_code_law(case):
    gm = LAW.copy()
    for code, scale in case["scale"].items():
        gm[int(code)] *= scale
    law = code_law(CODES, gm)
    assert law.worst_pct == pytest.approx(case["worst_pct"], rel=1e-6)
    assert law.worst_code == case["worst_code"]

    order = np.random.default_rng(1).permutation(32)
    shuffled = code_law(CODES[order], gm[order])
    assert shuffled.worst_code == case["worst_code"]
    assert shuffled.gm == pytest.approx(tuple(gm))


def test_code_law_exact():
    law = code_law(CODES, LAW)
    assert law.worst_pct == pytest.approx(0, abs=1e-12)
    assert law.gm[0] == pytest.approx(7.0 * 30 / 44)


def test_code_law_from_table():
    law = code_law(*read_codes(os.path.join(CASES_DIR, "loop_codes.txt")))
    assert law.worst_code == 22
    assert law.worst_pct == pytest.approx(0.7, abs=2e-4)
    assert law.errors_pct[3] == pytest.approx(0.4, abs=2e-4)
    assert law.gm[14] == pytest.approx(6.9635)


@pytest.mark.parametrize("codes, gm, match", [
    ([], [], "empty"),
    (CODES[:-1], LAW[:-1], "each once"),
    (np.append(CODES[:-1], 30), LAW, "each once"),
    (np.append(CODES, 32), np.append(LAW, 7.0), "each once"),
    (CODES + 0.5, LAW, "whole numbers"),
    (CODES, LAW[:-1], "points against"),
    (CODES, np.where(CODES == 9, np.nan, LAW), "NaN"),
    (CODES, np.where(CODES == 9, -1.0, LAW), "positive"),
    (CODES, np.where(CODES == 14, 0.0, LAW), "positive"),
    (CODES.reshape(2, 16), LAW, "one-dimensional"),
])
def test_code_law_rejects(codes, gm, match):
    with pytest.raises(MeasureError, match=match):
        code_law(codes, gm)


@pytest.mark.parametrize("text, match", [
    ("", "not 'code gm_us'"),
    ("code gm\n0 4.7\n", "not 'code gm_us'"),
    ("code gm_us\n", "shape"),
    ("code gm_us\n0 4.7 1\n1 4.9 1\n", "shape"),
    ("code gm_us\n0 4.7\n1\n", "cannot read"),
    ("code gm_us\n0 4.7\n1 x\n", "cannot read"),
])
def test_read_codes_rejects(tmp_path, text, match):
    path = tmp_path / "gm_codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_codes(str(path))


def test_read_codes_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_codes(str(tmp_path / "absent.txt"))

#!/usr/bin/env python3
"""The ota model fitted at the run's corner, the filter built from it and trimmed on its own counts,
and one AC of the transistor filter at that code."""
import os
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
import trim as transistor
from kaupass import frame, measure, tester

OSDI = os.path.join(bench.ROOT, "build", "model", "ota.osdi")
FIT_CODE = 14
HD3_PEAK = 0.1  # differential, as the ota block bench
HD3_HZ = 10e3
ADMITTANCE_HZ = 100e3  # near fp, where the node capacitances act
MODEL_STEP = 50e-9
PARAMETERS = ("gm14", "gtest", "go", "fpole", "k3", "cin", "cout")


# OTA BLOCK BENCH ON TRANSISTORS
def characterise(corner, name="ota_fit", temps=None):
    """Fits the model's parameters from one ota on its own bias, at the run's temperature or at
    each of temps. Returns a list of dicts, one per temperature."""
    vdd = corner.vdd
    bits = ["Vc%d code%d 0 %g" % (bit, bit, vdd * ((FIT_CODE >> bit) & 1)) for bit in range(5)]
    lines = [
        "* kaupass ota fit, %s" % corner.name,
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
    ] + bits + [
        "xbias code4 code3 code2 code1 code0 bn bp cn cp vcm ibuf icmp vdd vss bias",
        "Vibuf vdd ibuf 0",
        "Vicmp vdd icmp 0",
        "Vtsel tsel 0 0",

        # Outputs held at vcm: Gm(f), input admittance and HD3
        "Vin din 0 dc 0 ac 1 sin(0 %g %g)" % (HD3_PEAK, HD3_HZ),
        "Einp inp vcm din 0 0.5",
        "Einn inn vcm din 0 -0.5",
        "xheld inp inn hp hn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd vss ota",
        "Ehp hpf 0 vcm 0 1",
        "Ehn hnf 0 vcm 0 1",
        "Vhp hp hpf 0",
        "Vhn hn hnf 0",

        # Inputs at vcm, outputs driven: output admittance
        "Vout dout 0 dc 0 ac 1",
        "Eop dp vcm dout 0 0.5",
        "Eon dn vcm dout 0 -0.5",
        "xdriven vcm vcm dp dn code4 code3 code2 code1 code0 vss vcm bn bp cn cp vdd vss ota",
        ".control",
        "set num_threads=1",
    ]
    temps = [corner.temp] if temps is None else list(temps)
    for index, temp in enumerate(temps):
        out = "%s_%d.txt" % (name, index)
        lines += [
            "option temp = %g" % temp,
            "op",

            # Gm and input admittance at code 14
            "alter Vout ac = 0",
            "alter Vin ac = 1",
            "ac dec 20 1e3 1e9",
            "let gm = (i(Vhp) - i(Vhn)) / 2 / v(din)",
            "let phase = 180 / pi * cph(gm)",
            "let fpole = 0",
            "meas ac fpole when phase = -45",
            "let gm14 = mag(gm[0])",
            'echo "gm14 = $&gm14" > %s' % out,
            'echo "fpole = $&fpole" >> %s' % out,
            "ac lin 1 %g %g" % (ADMITTANCE_HZ, ADMITTANCE_HZ),
            "let cin = imag(-(i(Einp) - i(Einn)) / 2 / v(din)) / (2 * pi * %g)" % ADMITTANCE_HZ,
            'echo "cin = $&cin" >> %s' % out,

            # Output admittance
            "alter Vin ac = 0",
            "alter Vout ac = 1",
            "ac lin 1 1e3 1e3",
            "let go = real(-(i(Eop) - i(Eon)) / 2 / v(dout))",
            'echo "go = $&go" >> %s' % out,
            "ac lin 1 %g %g" % (ADMITTANCE_HZ, ADMITTANCE_HZ),
            "let cout = imag(-(i(Eop) - i(Eon)) / 2 / v(dout)) / (2 * pi * %g)" % ADMITTANCE_HZ,
            'echo "cout = $&cout" >> %s' % out,

            # Test slice alone
            "alter Vout ac = 0",
            "alter Vin ac = 1",
            "alter Vtsel dc = %g" % vdd,
            "ac lin 1 1e3 1e3",
            "let gtest = mag((i(Vhp) - i(Vhn)) / 2 / v(din))",
            'echo "gtest = $&gtest" >> %s' % out,
            "alter Vtsel dc = 0",

            # HD3 of the output current over the second period
            "tran 50n %g %g" % (2 / HD3_HZ, 0.9 / HD3_HZ),
            "wrdata %s_hd3_%d.txt (i(Vhp) - i(Vhn)) / 2" % (name, index),
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    path = os.path.join(corner.folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    bench.run(corner, path)

    fits = []
    for index, temp in enumerate(temps):
        values = read_values(os.path.join(corner.folder, "%s_%d.txt" % (name, index)))
        current = np.loadtxt(os.path.join(corner.folder, "%s_hd3_%d.txt" % (name, index)))
        values["k3"] = cubic(current[:, 0], current[:, 1])
        values["temp"] = temp
        fits.append(values)
    return fits


def read_values(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            key, _, value = line.partition("=")
            values[key.strip()] = float(value)
    missing = [key for key in PARAMETERS if key not in values and key != "k3"]
    if missing:
        raise bench.BenchError("the ota fit gave no %s" % ", ".join(missing))

    # A failed meas leaves the value set before it
    if not values["fpole"] > 0:
        raise bench.BenchError("the ota's Gm phase never reached -45 degrees")
    return values


def cubic(time, current):
    """k3 of i = a1 (v + k3 v^3) from the sine and third-harmonic terms of one period."""
    fundamental = measure.tone(time, current, HD3_HZ, 1)
    third = measure.tone(time, current, 3 * HD3_HZ, 3)

    # For v = A sin(wt): the sin(wt) term is a1 A + 3/4 a3 A^3, and the sin(3wt) term is -a3 A^3 / 4.
    s1 = -fundamental.amplitude * np.sin(fundamental.phase)
    s3 = -third.amplitude * np.sin(third.phase)
    a3 = -4 * s3 / HD3_PEAK ** 3
    a1 = (s1 + 3 * s3) / HD3_PEAK
    return a3 / a1


# MODEL FILTER
def model_card(corner, fit):
    values = " ".join("%s=%.8g" % (key, fit[key]) for key in PARAMETERS)
    return ".model ota_fit ota_model %s vhigh=%g" % (values, corner.vdd)


def model_deck(corner, name, fit, code, lines, test_mode=False):
    """The biquad of four model cells on the drawn capacitor bank, fed through the tester's 10 kohm,
    at the temperature of the fit."""
    vdd = corner.vdd
    body = [
        "* kaupass model filter %s, %s" % (name, corner.name),
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".temp %g" % fit["temp"],
        model_card(corner, fit),
        "Vss vss 0 0",
        "Vcm vcm 0 %g" % (vdd / 2),
        "Vtm tm 0 %g" % (vdd if test_mode else 0),
    ]
    body += ["Vc%d code%d 0 %g" % (bit, bit, vdd * ((code >> bit) & 1)) for bit in range(5)]
    cells = "code4 code3 code2 code1 code0"
    body += [
        "Ngin inp inn ap an %s vss vcm ota_fit" % cells,
        "Ngfb outn outp ap an %s vss vcm ota_fit" % cells,
        "Ngfwd ap an outp outn %s vss vcm ota_fit" % cells,
        "Ngd outn outp outp outn %s tm vcm ota_fit" % cells,
        "xcap ap an outp outn inp inn vss capbank",
        "Rsp srcp inp %g" % bench.SOURCE_OHMS,
        "Rsn srcn inn %g" % bench.SOURCE_OHMS,
    ] + lines + [".end", ""]
    path = os.path.join(corner.folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(body))
    return path


def control(lines):
    return [".control", "set num_threads=1", "pre_osdi %s" % OSDI] + lines + ["rusage all", ".endc"]


def model_count(corner, fit, code, name="model_count"):
    """The tester's count on the model filter: tm high, a 10 mV kick for 5 us, clocks from the
    second to the tenth rising crossing of node B after the kick."""
    kick_end = bench.TM_TO_KICK + bench.KICK_TIME
    window = bench.window_for(bench.typical_frequency(code), 0.7)
    kick = bench.Wave().set(bench.TM_TO_KICK, bench.KICK_VOLTS).set(kick_end, 0.0)
    vcm = corner.vdd / 2
    name = "%s_%d" % (name, code)
    lines = [
        "Vkick kick 0 %s" % kick.spice(),
        "Bsp srcp 0 v = %g + v(kick) / 2" % vcm,
        "Bsn srcn 0 v = %g - v(kick) / 2" % vcm,
    ] + control([
        "tran 20n %g 0 %g" % (kick_end + window, MODEL_STEP),
        "wrdata %s.txt v(outp) - v(outn)" % name,
    ])
    bench.run(corner, model_deck(corner, name, fit, code, lines, test_mode=True))
    wave = np.loadtxt(os.path.join(corner.folder, name + ".txt"))
    edges = measure.oscillation(wave[:, 0], wave[:, 1], 0.0, kick_end).crossings
    if edges.size < frame.LAST_EDGE:
        raise bench.BenchError("the model rings %d times at code %d, the count needs %d"
                               % (edges.size, code, frame.LAST_EDGE))
    return clock_count(edges)


def clock_count(edges):
    """Tester clock rising edges after the second ring edge, up to and with the tenth. The clock
    rises on CLOCK_START plus whole periods, as the tester's."""
    period = 1 / bench.CLOCK_HZ
    # A ring edge less than 1e-6 of a period before a clock edge counts as on it, so that rounding
    # never moves an edge that falls on the clock grid.
    clocks = (np.asarray(edges)[[1, frame.LAST_EDGE - 1]] - bench.CLOCK_START) / period
    first, last = np.floor(clocks + 1e-6)
    return int(last - first)


def model_responses(corner, fit, codes, name="model_ac", stop=2e6):
    """AC of the model filter at each code, in one session. Returns {code: (freq, response)}."""
    vdd = corner.vdd
    analyses = []
    for code in codes:
        analyses += ["alter Vc%d dc = %g" % (bit, vdd * ((code >> bit) & 1)) for bit in range(5)]
        analyses += ["ac dec 40 100 %g" % stop, "wrdata %s_%d.txt v(outp) - v(outn)" % (name, code)]
    lines = [
        "Vsp srcp 0 dc %g ac 0.5" % (vdd / 2),
        "Vsn srcn 0 dc %g ac 0.5 180" % (vdd / 2),
    ] + control(analyses)
    bench.run(corner, model_deck(corner, name, fit, codes[0], lines))
    responses = {}
    for code in codes:
        ac = np.loadtxt(os.path.join(corner.folder, "%s_%d.txt" % (name, code)))
        responses[code] = (ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    return responses


def main():
    corner = bench.Corner()
    fit = characterise(corner)[0]

    result = tester.trim(lambda code: model_count(corner, fit, code), offset=transistor.OFFSET)
    readings = dict(result.readings)
    freq, response = model_responses(corner, fit, [result.code])[result.code]
    f3db_model = measure.f3db(freq, response)
    band = freq <= transistor.FIT_BAND
    poles = measure.fit_biquad(freq[band], response[band])

    # One transistor AC at the model's code, with no transistor trim
    freq, response, _, _, _ = transistor.small_signal(corner, result.code, "small_signal", noise=False)
    f3db = measure.f3db(freq, response)

    figures = {
        "code": result.code,
        "count_6": readings[6],
        "count_25": readings[25],
        "count_check": result.readings[-1][1],
        "f3db_khz": f3db_model / 1e3,
        "fp_khz": poles.fp / 1e3,
        "q": poles.q,
        "fz_khz": poles.fz / 1e3,
        "f3db_transistor_khz": f3db / 1e3,
        "f3db_error_pct": 100 * abs(f3db_model - f3db) / f3db,
        "gm14_us": 1e6 * fit["gm14"],
        "gtest_us": 1e6 * fit["gtest"],
        "go_ns": 1e9 * fit["go"],
        "fpole_mhz": fit["fpole"] / 1e6,
        "k3_per_v2": fit["k3"],
        "cin_ff": 1e15 * fit["cin"],
        "cout_ff": 1e15 * fit["cout"],
    }
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "model")

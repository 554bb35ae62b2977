#!/usr/bin/env python3
"""Trim at 27 C by the tester procedure, then a count, AC and noise of the same part at 27, -40 and
125 C.

Every transient starts from the operating point at full supply; the function bench covers the
power-up."""
import os
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
from kaupass import frame, measure, tester

# Ratio of the counted ring to the frequency that gives f3db = 100 kHz. It stays at 1 in this
# cut, where the tt run counts 0.96% above the AC pole and lands f3db at 99.3 kHz.
OFFSET = 1.0
FIT_BAND = 1e6  # above it the feed-in floor and the buffer poles leave the biquad form


def small_signal(corner, code, name, temp=None, noise=True):
    lines = [
        "Vdd vdd 0 %g" % corner.vdd,
        "Vss vss 0 0",
        "Vclk clk 0 0", "Vrst rst_n 0 0", "Vtm tm 0 0", "Vstart start 0 0",
    ]
    lines += ["Vcode%d code%d 0 %g" % (bit, bit, corner.vdd * ((code >> bit) & 1)) for bit in range(5)]
    lines += [
        "Vsp srcp 0 dc %g ac 0.5" % (corner.vdd / 2),
        "Vsn srcn 0 dc %g ac 0.5 180" % (corner.vdd / 2),
        "Rsp srcp inp %g" % bench.SOURCE_OHMS,
        "Rsn srcn inn %g" % bench.SOURCE_OHMS,
        "Vmid vmid 0 %g" % (corner.vdd / 2),
        "Vphi phi 0 %g" % corner.vdd, "Vphib phib 0 0", "Vreset reset 0 0",
        "xadcp outp topp phi phib reset vmid vdd vss adc_side",
        "xadcn outn topn phi phib reset vmid vdd vss adc_side",
        ".control",
        "set num_threads=1",
        bench.SETTLE,
        "op",
    ] + bench.op_lines(name) + [
        "ac dec 40 100 2meg",
        "wrdata ac_%s.txt v(outp)-v(outn)" % name,
    ]
    if noise:
        lines += ["noise v(outp,outn) Vsp dec 20 50 400k", "setplot noise1", "wrdata noise_%s.txt onoise_spectrum" % name]
    lines += ["rusage all"] + bench.draw_lines(name) + [".endc"]
    bench.run(corner, bench.deck(corner, name, lines, temp, counter=False))
    operating_point = bench.settled(corner, name)
    ac = np.loadtxt(os.path.join(corner.folder, "ac_%s.txt" % name))
    response = ac[:, 1] + 1j * ac[:, 2]
    if not noise:
        return ac[:, 0], response, None, None, operating_point
    spectrum = np.loadtxt(os.path.join(corner.folder, "noise_%s.txt" % name))
    return ac[:, 0], response, spectrum[:, 0], spectrum[:, 1], operating_point


def ring_amplitudes(wave, start, end, vdd):
    ring = measure.oscillation(wave["time"], wave["node"], 0.0, start, end)
    count_end = wave["time"][(wave["time"] > start) & (wave["done"] > vdd / 2)]
    if count_end.size == 0:
        raise bench.BenchError("no frame after the count")
    last = ring.amplitudes[np.searchsorted(ring.crossings, count_end[0]) - 2]
    return ring.amplitudes[1], last


# Each part is trimmed once at 27 C and measured at 27, -40 and 125 C with that code, as on the
# tester. A mismatch sample is measured at 27 C only.
TEMPERATURES = (("", 27.0), ("_cold", -40.0), ("_hot", 125.0))


def measure_at(corner, result, checks, suffix, temp):
    """Count, AC and noise of the trimmed part at one temperature; the figures carry the suffix."""
    reused = temp == bench.TRIM_TEMP and result.code in checks
    if reused:
        (code, count, start, end), wave = checks[result.code]
    else:
        # a window that allows 15% of drift
        expected = tester.Fit(result.slope, result.intercept).frequency(result.code)
        window = bench.window_for(expected, 0.85)
        measured, waves = bench.counts(corner, "count_run" + suffix, [result.code], temp=temp,
                                       windows=[window], power_up=False)
        code, count, start, end = measured[0]
        wave = waves[0]
    counted_hz = frame.frequency_from_count(count)
    first, last = ring_amplitudes(wave, start, end, corner.vdd)

    name = "small_signal_%s" % ("%d" % temp if temp >= 0 else "m%d" % -temp)
    freq, response, noise_freq, density, operating_point = small_signal(corner, result.code, name, temp)
    if not reused:
        bench.settled(corner, "count_run%s_%d" % (suffix, code), operating_point)
    band = freq <= FIT_BAND
    fit = measure.fit_biquad(freq[band], response[band])
    values = [
        ("count_run", "", count),
        ("count_run_is_check", "", int(reused)),
        ("ring_start", "mv", 1e3 * first),
        ("ring_end", "mv", 1e3 * last),
        ("ring_growth", "", last / first),
        ("fp", "khz", fit.fp / 1e3),
        ("q", "", fit.q),
        ("fz", "khz", fit.fz / 1e3),
        ("f3db", "khz", measure.f3db(freq, response) / 1e3),
        ("atten_500k", "db", measure.attenuation(freq, response)),
        ("noise", "uvrms", 1e6 * measure.noise_rms(noise_freq, density)),
        ("pole_error", "pct", 100 * abs(counted_hz - fit.fp) / fit.fp),
        ("op_cm_a", "mv", 1e3 * (operating_point["cm_a"] - operating_point["vcm"])),
        ("op_cm_b", "mv", 1e3 * (operating_point["cm_b"] - operating_point["vcm"])),
        ("op_bn", "v", operating_point["bn"]),
    ]
    figures = {base + suffix + ("_" + unit if unit else ""): value for base, unit, value in values}
    return figures, operating_point


def main():
    corner = bench.Corner()
    result, checks = bench.trim(corner, OFFSET, power_up=False)
    # the fit codes first, in order, then the check; a check at code 6 or 25 must not replace them
    (_, count_6), (_, count_25) = result.readings[:2]
    figures = {
        "code": result.code,
        "moved": result.moved,
        "flagged": int(result.out_of_range),
        "count_6": count_6,
        "count_25": count_25,
        "count_check": result.readings[-1][1],
    }
    temperatures = TEMPERATURES[:1] if corner.seed else TEMPERATURES
    for suffix, temp in temperatures:
        values, operating_point = measure_at(corner, result, checks, suffix, temp)
        figures.update(values)
        if temp == bench.TRIM_TEMP:
            # the trim's count decks against the AC deck at 27 C
            for code in list(tester.FIT_CODES):
                bench.settled(corner, "count_fit_%d" % code, operating_point)
            for code in checks:
                bench.settled(corner, "count_check_%d" % code, operating_point)
    figures["decks_same_draw"] = bench.check_draws(corner)
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "trim")

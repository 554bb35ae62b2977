#!/usr/bin/env python3
"""Trim at 27 C by the tester procedure, then AC, noise and a count at the run's temperature.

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


def small_signal(corner, code, noise=True):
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
        # The operating point comes from 100 us of settling at full supply: at ss, 1.62 V the
        # drawn core defeated gmin and source stepping, and ngspice's own fallback stopped with
        # the tail line's power-up boost still on and node A at 0.29 V. With a supply ramp the
        # settling itself stopped on a comparator node at -40 C.
        "optran 0 0 0 100n 100u 0",
        "op",
        "let supply_ua = -i(Vdd)*1e6",
        'echo "op_supply_ua = $&supply_ua" > op.txt',
        "ac dec 40 100 2meg",
        "wrdata ac.txt v(outp)-v(outn)",
    ]
    if noise:
        lines += ["noise v(outp,outn) Vsp dec 20 50 400k", "setplot noise1", "wrdata noise.txt onoise_spectrum"]
    lines += ["rusage all"] + bench.draw_lines("small_signal") + [".endc"]
    bench.run(corner, bench.deck(corner, "small_signal", lines, counter=False))
    ac = np.loadtxt(os.path.join(corner.folder, "ac.txt"))
    response = ac[:, 1] + 1j * ac[:, 2]
    if not noise:
        return ac[:, 0], response, None, None
    spectrum = np.loadtxt(os.path.join(corner.folder, "noise.txt"))
    return ac[:, 0], response, spectrum[:, 0], spectrum[:, 1]


def ring_amplitudes(wave, start, end, vdd):
    ring = measure.oscillation(wave["time"], wave["node"], 0.0, start, end)
    count_end = wave["time"][(wave["time"] > start) & (wave["done"] > vdd / 2)]
    if count_end.size == 0:
        raise bench.BenchError("no frame after the count")
    last = ring.amplitudes[np.searchsorted(ring.crossings, count_end[0]) - 2]
    return ring.amplitudes[1], last


def main():
    corner = bench.Corner()
    result, checks = bench.trim(corner, OFFSET, power_up=False)
    readings = dict(result.readings)

    # Count at the run's temperature with that code, allowing for 15% of drift. At 27 C with the
    # code not moved, the check count was that count: same netlist, temperature, code and sequence.
    reused = corner.temp == bench.TRIM_TEMP and result.code in checks
    if reused:
        (code, count, start, end), wave = checks[result.code]
    else:
        expected = tester.Fit(result.slope, result.intercept).frequency(result.code)
        window = bench.window_for(expected, 0.85)
        measured, waves = bench.counts(corner, "count_run", [result.code], temp=corner.temp, windows=[window],
                                       power_up=False)
        code, count, start, end = measured[0]
        wave = waves[0]
    counted_hz = frame.frequency_from_count(count)
    first, last = ring_amplitudes(wave, start, end, corner.vdd)

    # AC and noise
    freq, response, noise_freq, density = small_signal(corner, result.code)
    band = freq <= FIT_BAND
    fit = measure.fit_biquad(freq[band], response[band])
    f3db = measure.f3db(freq, response)
    draws = bench.check_draws(corner)

    figures = {
        "code": result.code,
        "moved": result.moved,
        "flagged": int(result.out_of_range),
        "count_6": readings[6],
        "count_25": readings[25],
        "count_check": result.readings[-1][1],
        "count_run": count,
        "count_run_is_check": int(reused),
        "ring_start_mv": 1e3 * first,
        "ring_end_mv": 1e3 * last,
        "fp_khz": fit.fp / 1e3,
        "q": fit.q,
        "fz_khz": fit.fz / 1e3,
        "f3db_khz": f3db / 1e3,
        "atten_500k_db": measure.attenuation(freq, response),
        "noise_uvrms": 1e6 * measure.noise_rms(noise_freq, density),
        "pole_error_pct": 100 * abs(counted_hz - fit.fp) / fit.fp,
        "decks_same_draw": draws,
    }
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "trim")

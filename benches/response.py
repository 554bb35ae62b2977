#!/usr/bin/env python3
"""Frequency response of the transistor filter at codes 0, 14 and 31, and its output noise at code 14."""
import csv
import os
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
import trim as transistor
from kaupass import measure

CODES = (0, 14, 31)
NOISE_CODE = 14


def main():
    corner = bench.Corner()
    figures = {}
    with open(os.path.join(corner.folder, "response.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code", "freq_hz", "gain_db", "phase_deg"))
        for code in CODES:
            freq, response, noise_freq, density, _ = transistor.small_signal(corner, code, "small_signal_%d" % code,
                                                                               noise=code == NOISE_CODE)
            for f, h in zip(freq, response):
                writer.writerow(("%d" % code, "%.2f" % f, "%.3f" % (20 * np.log10(abs(h))), "%.2f" % np.degrees(np.angle(h))))
            figures["f3db_%d_khz" % code] = measure.f3db(freq, response) / 1e3
            if noise_freq is not None:
                spectrum = np.column_stack((noise_freq, 1e9 * density))
                noise_rms = measure.noise_rms(noise_freq, density)
    with open(os.path.join(corner.folder, "noise.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("freq_hz", "density_nv_rthz"))
        writer.writerows(("%.2f" % f, "%.2f" % d) for f, d in spectrum)
    figures["noise_uvrms"] = 1e6 * noise_rms
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "response")

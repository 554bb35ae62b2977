#!/usr/bin/env python3
"""Whole chain from a supply ramp: trim by the tester procedure, then two tones into the ADC load."""
import os
import sys

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import numpy as np

import bench
from kaupass import measure
from trim import OFFSET

LOW_HZ = 10e3
HIGH_HZ = 500e3
TONE_VOLTS = 0.1  # differential peak of each tone at the source
SETTLE = bench.POWER_UP
PERIODS = 1  # of the 10 kHz tone, 50 of the 500 kHz tone
# The ADC starts converting ten of its periods before the record, once the filter has settled
# from power-up; the output's kick at the first track equals the later ones. At tt, sampling
# through the whole settling took 21,962 time points (CI run of 4b65771) against 14,247, with
# the same gain and rejection within 0.001 dB and 0.004 dB.
ADC_LEAD = 10e-6


def two_tones(corner, code):
    stimulus = bench.Stimulus(corner.vdd, code)
    begin = bench.RESET_RELEASE + SETTLE
    stop = begin + PERIODS / LOW_HZ + 1e-6  # one ADC period more, so the record is never a step short
    signal = ("(time > %g ? %g*(sin(%g*(time-%g)) + sin(%g*(time-%g))) : 0)"
              % (bench.RESET_RELEASE, TONE_VOLTS, 2 * np.pi * LOW_HZ, bench.RESET_RELEASE,
                 2 * np.pi * HIGH_HZ, bench.RESET_RELEASE))
    lines = stimulus.sources(signal) + bench.adc_load(corner.vdd, track_only=False,
                                                      first_sample=begin - ADC_LEAD) + [
        ".save v(outp) v(outn) v(inp) v(inn)",
        ".control",
        "set num_threads=1",
        # 50 ns maximum step: the sampling edges are breakpoints anyway. On the tt deck of
        # 2026-12-24 (code 13) 10 ns gave -0.3202 dB and 55.12 dB, 50 ns -0.3191 dB and 54.60 dB,
        # in half the time.
        "tran 10n %g 0 50n" % stop,
        "rusage all",
        "wrdata tones.txt v(outp)-v(outn) v(inp)-v(inn)",
    ] + bench.draw_lines("two_tones") + [".endc"]
    bench.run(corner, bench.deck(corner, "two_tones", lines))
    wave = bench.table(corner, "tones.txt", ["out", "in"])
    keep = wave["time"] >= begin
    time, out, into = wave["time"][keep], wave["out"][keep], wave["in"][keep]
    return {
        "out_low": measure.tone(time, out, LOW_HZ, PERIODS).amplitude,
        "out_high": measure.tone(time, out, HIGH_HZ, PERIODS * int(HIGH_HZ / LOW_HZ)).amplitude,
        "in_low": measure.tone(time, into, LOW_HZ, PERIODS).amplitude,
        "in_high": measure.tone(time, into, HIGH_HZ, PERIODS * int(HIGH_HZ / LOW_HZ)).amplitude,
    }


def main():
    corner = bench.Corner()
    result, _ = bench.trim(corner, OFFSET)
    tones = two_tones(corner, result.code)
    bench.check_draws(corner)

    gain_low = tones["out_low"] / TONE_VOLTS
    gain_high = tones["out_high"] / TONE_VOLTS
    figures = {
        "code": result.code,
        "gain_10k_db": 20 * np.log10(gain_low),
        "gain_500k_db": 20 * np.log10(gain_high),
        "rejection_500k_db": 20 * np.log10(gain_low / gain_high),
        "pin_10k_mv": 1e3 * tones["in_low"],
        "pin_500k_mv": 1e3 * tones["in_high"],
    }
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "function")

#!/usr/bin/env python3
"""Whole chain from a supply ramp: trim by the tester procedure, then one tone and two tones into the ADC load."""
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
RATE = 1e6
TRACK = 500e-9
SAMPLES = 100  # one period of the 10 kHz tone
SETTLE = bench.POWER_UP
# The 500 kHz tone starts at its own zero crossing. Its onset rings with the slowest pole (about
# 2.7 us), and after 20 us it is down to 6e-4 of itself.
HIGH_SETTLE = 20e-6
# The ADC starts converting ten of its periods before the record, once the filter has settled
# from power-up; the output's kick at the first track equals the later ones. At tt, sampling
# through the whole settling took 21,962 time points (CI run of 4b65771) against 14,247, with
# the same gain and rejection within 0.001 dB and 0.004 dB.
ADC_LEAD = 10e-6

# Over one period of 10 kHz the 500 kHz tone falls on bin 50, and a product m x 500 kHz + n x 10 kHz
# with m not zero reaches bins 2 to 5 only for |n| of 45 or more. Harmonics 2 to 5 hold the 10 kHz
# tone's own distortion, so none is left out.
ORDERS = (2, 3, 4, 5)


# TONE TRANSIENT, SECONDS FROM THE SUPPLY RAMP
TONE_ON = bench.RESET_RELEASE
SINGLE = TONE_ON + SETTLE  # one tone, first tracking phase read
HIGH_ON = SINGLE + 1 / LOW_HZ
BOTH = HIGH_ON + HIGH_SETTLE
STOP = BOTH + 1 / LOW_HZ


def tones(corner, code):
    """One tone for one period, then both tones, into the ADC load. Returns the waveforms."""
    stimulus = bench.Stimulus(corner.vdd, code)
    signal = ("(time > %g ? %g*sin(%.12g*(time-%g)) : 0) + (time > %g ? %g*sin(%.12g*(time-%g)) : 0)"
              % (TONE_ON, TONE_VOLTS, 2 * np.pi * LOW_HZ, TONE_ON,
                 HIGH_ON, TONE_VOLTS, 2 * np.pi * HIGH_HZ, HIGH_ON))
    lines = stimulus.sources(signal) + bench.adc_load(corner.vdd, track_only=False,
                                                      first_sample=SINGLE - ADC_LEAD) + [
        ".save v(outp) v(outn) v(inp) v(inn) v(topp) v(topn)",
        ".control",
        "set num_threads=1",
        # 50 ns maximum step: the sampling edges are breakpoints anyway. On the tt deck of
        # 2026-12-24 (code 13) 10 ns gave -0.3202 dB and 55.12 dB, 50 ns -0.3191 dB and 54.60 dB,
        # in half the time.
        "tran 10n %g 0 50n" % (STOP + 0.1e-6),
        "rusage all",
        "wrdata tones.txt v(outp)-v(outn) v(inp)-v(inn) v(topp)-v(topn)",
    ] + bench.draw_lines("tones") + [".endc"]
    bench.run(corner, bench.deck(corner, "tones", lines))
    return bench.table(corner, "tones.txt", ["out", "in", "held"])


def window(time, values, begin, end):
    """The record from begin to end, both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise measure.MeasureError("record of shape %s against time of shape %s" % (values.shape, time.shape))
    if begin < time[0] or end > time[-1]:
        raise measure.MeasureError("record of %g to %g s does not cover %g to %g s" % (time[0], time[-1], begin, end))
    inside = (time > begin) & (time < end)
    return (np.concatenate(([begin], time[inside], [end])),
            np.concatenate(([np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)])))


def figures(wave):
    """Gain from the held samples of one tone, and rejection, compression and THD from the buffer
    output, each over whole periods."""
    held = measure.held_samples(wave["time"], wave["held"], SINGLE, RATE, TRACK, SAMPLES, LOW_HZ)
    high_periods = int(round(HIGH_HZ / LOW_HZ))

    # one tone
    time, out = window(wave["time"], wave["out"], SINGLE, HIGH_ON)
    alone = measure.tone(time, out, LOW_HZ, 1).amplitude

    # both tones
    time, out = window(wave["time"], wave["out"], BOTH, STOP)
    _, into = window(wave["time"], wave["in"], BOTH, STOP)
    low = measure.tone(time, out, LOW_HZ, 1).amplitude
    high = measure.tone(time, out, HIGH_HZ, high_periods).amplitude

    return {
        "gain_10k_db": 20 * np.log10(held.amplitude / TONE_VOLTS),
        "thd_10k_dbc": measure.thd(held.values, RATE, LOW_HZ),
        "gain_10k_buffer_db": 20 * np.log10(alone / TONE_VOLTS),
        "compression_10k_db": 20 * np.log10(low / alone),
        "thd_two_tone_dbc": measure.tone_thd(time, out, LOW_HZ, 1, ORDERS),
        "gain_500k_db": 20 * np.log10(high / TONE_VOLTS),
        "rejection_500k_db": 20 * np.log10(low / high),
        "pin_10k_mv": 1e3 * measure.tone(time, into, LOW_HZ, 1).amplitude,
        "pin_500k_mv": 1e3 * measure.tone(time, into, HIGH_HZ, high_periods).amplitude,
    }


def main():
    corner = bench.Corner()
    result, _ = bench.trim(corner, OFFSET)
    wave = tones(corner, result.code)
    bench.check_draws(corner)
    bench.report(dict({"code": result.code}, **figures(wave)))


if __name__ == "__main__":
    bench.run_bench(main, "function")

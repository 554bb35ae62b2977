#!/usr/bin/env python3
"""Idle supply current at the tester's code: trim, then a supply ramp with tm low, the clock stopped and the ADC sampling."""
import os
import sys

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import numpy as np

import bench
from trim import OFFSET

STOP = 100e-6
AVERAGE = 10e-6  # the last 10 us of the run
# The ADC starts converting 10 us before the average. At tt, code 14, sampling from time 0 gave
# 222.056 uA in 10,888 time points, and from 80 us the same to 0.001 uA in 3,858.
ADC_LEAD = 10e-6


def idle(corner, code, first_sample=STOP - AVERAGE - ADC_LEAD):
    """Supply current of one transient from a supply ramp at a code, as (time, current)."""
    stimulus = bench.Stimulus(corner.vdd, code)
    lines = stimulus.sources() + bench.adc_load(corner.vdd, track_only=False, first_sample=first_sample) + [
        ".save i(Vdd)",
        ".options klu",
        ".control",
        "set num_threads=1",
        "tran 10n %g 0 50n" % STOP,
        "rusage all",
        "wrdata idle.txt i(Vdd)",
    ] + bench.draw_lines("idle") + [".endc"]
    bench.run(corner, bench.deck(corner, "idle", lines))
    wave = bench.table(corner, "idle.txt", ["idd"])
    return wave["time"], -wave["idd"]


def average(time, values, begin, end):
    """Mean of a piecewise-linear record from begin to end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("supply current record is garbled: shape %s against %s" % (values.shape, time.shape))
    if not time[0] <= begin < end <= time[-1] * (1 + 1e-9):
        raise ValueError("record of %g to %g s does not cover %g to %g s" % (time[0], time[-1], begin, end))
    inside = (time > begin) & (time < end)
    span = np.concatenate(([begin], time[inside], [end]))
    level = np.interp(span, time, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (end - begin))


def main():
    corner = bench.Corner()
    result, _ = bench.trim(corner, OFFSET, power_up=False)
    time, current = idle(corner, result.code)
    bench.check_draws(corner)
    bench.report({"code": result.code, "idd_ua": 1e6 * average(time, current, STOP - AVERAGE, STOP)})


if __name__ == "__main__":
    bench.run_bench(main, "idd")

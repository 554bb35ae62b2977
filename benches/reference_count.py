#!/usr/bin/env python3
"""Fit counts of the trim bench against the same transient stepped at most 2 ns inside the windows."""
import os
import sys

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
from kaupass import tester


def main():
    corner = bench.Corner()
    codes = list(tester.FIT_CODES)
    bench_counts, _ = bench.counts(corner, "count_bench", codes, power_up=False)
    reference, _ = bench.counts(corner, "count_reference", codes, power_up=False, reference=True)
    figures = {}
    for (code, count, _, _), (_, exact, _, _) in zip(bench_counts, reference):
        figures["count_%d" % code] = count
        figures["reference_%d" % code] = exact
    figures["count_error_max"] = max(abs(a[1] - b[1]) for a, b in zip(bench_counts, reference))
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "reference_count")

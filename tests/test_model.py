import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model

with open(os.path.join(os.path.dirname(__file__), "cases", "model.json")) as handle:
    CASES = json.load(handle)


def names(cases):
    return [case["name"] for case in cases]


# CUBIC TERM FROM ONE PERIOD
@pytest.mark.parametrize("case", CASES["cubic"], ids=names(CASES["cubic"]))
def test_cubic(case):
    time = np.linspace(0.9 / model.HD3_HZ, 2 / model.HD3_HZ, 2201)
    v = model.HD3_PEAK * np.sin(2 * np.pi * model.HD3_HZ * time)
    current = 7e-6 * (v + case["k3"] * v ** 3)
    assert model.cubic(time, current) == pytest.approx(case["k3"], abs=1e-4)


# TESTER COUNT OF THE MODEL'S RING
@pytest.mark.parametrize("case", CASES["counts"], ids=names(CASES["counts"]))
def test_clock_count(case):
    edges = 1e-6 * (case["first_edge_us"] + case["period_us"] * np.arange(12))
    assert model.clock_count(edges) == case["count"]

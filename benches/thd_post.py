#!/usr/bin/env python3
"""THD from the samples the ADC holds at the end of each tracking phase."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kaupass import measure, spicelog

RATE = 1e6
TRACK = 500e-9
BEGIN = 30e-6  # the sampler tracks from the operating point on and holds first at 30.5 us
SAMPLES = 100  # one period of 10 kHz, coherent
TONE_HZ = 1e4


def held_record(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError("%s has shape %s" % (os.path.basename(path), data.shape))
    return measure.held_samples(data[:, 0], data[:, 1], BEGIN, RATE, TRACK, SAMPLES, TONE_HZ)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    spicelog.check_run(folder)
    spicelog.check_settled(spicelog.read_operating_point(os.path.join(folder, "op_thd.txt")))

    held = held_record(os.path.join(folder, "thd.txt"))
    print("thd_dbc = %.4g" % measure.thd(held.values, RATE, TONE_HZ))
    print("samples_vpp = %.4g" % np.ptp(held.values))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print("thd post failed: %s" % error, file=sys.stderr)
        sys.exit(1)

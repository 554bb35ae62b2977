#!/usr/bin/env python3
"""THD from the samples the ADC holds at the end of each tracking phase."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kaupass import measure

RATE = 1e6
TRACK = 500e-9
BEGIN = 30e-6  # the deck starts from its operating point and holds first at 30.5 us
SAMPLES = 100  # one period of 10 kHz, coherent


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "thd.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError("thd.txt has shape %s" % (data.shape,))
    time, held = data[:, 0], data[:, 1]

    # The switch opens on the falling edge of phi, 2 ns after the tracking half-period.
    moments = BEGIN + np.arange(SAMPLES) / RATE + TRACK - 1e-9
    if moments[-1] > time[-1]:
        raise ValueError("record ends at %g s, before the last sample" % time[-1])
    samples = np.interp(moments, time, held)
    print("thd_dbc = %.4g" % measure.thd(samples, RATE, 1e4))
    print("samples_vpp = %.4g" % np.ptp(samples))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print("thd post failed: %s" % error, file=sys.stderr)
        sys.exit(1)

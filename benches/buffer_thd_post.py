#!/usr/bin/env python3
"""THD of the buffer alone from the samples the ADC holds, with its second harmonic apart."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kaupass import measure, spicelog
from thd_post import RATE, TONE_HZ, held_record


def main():
    folder = os.environ["SIGNOFF_DIR"]
    spicelog.check_run(folder)
    held = held_record(os.path.join(folder, "thd.txt"))
    print("thd_dbc = %.4g" % measure.thd(held.values, RATE, TONE_HZ))
    print("hd2_dbc = %.4g" % measure.thd(held.values, RATE, TONE_HZ, harmonics=2))
    print("samples_vpp = %.4g" % (max(held.values) - min(held.values)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print("buffer thd post failed: %s" % error, file=sys.stderr)
        sys.exit(1)

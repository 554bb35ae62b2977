#!/usr/bin/env python3
"""Gm of every code against the (30 + code) law, from the table the deck wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kaupass import loop, spicelog


def main():
    folder = os.environ["SIGNOFF_DIR"]
    spicelog.check_run(folder)
    law = loop.code_law(*loop.read_codes(os.path.join(folder, "gm_codes.txt")))
    print("gm_code_err_pct = %.4g" % law.worst_pct)
    print("gm_code_worst = %d" % law.worst_code)
    print("gm_code0_us = %.6g" % law.gm[0])
    print("gm_code31_us = %.6g" % law.gm[-1])


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print("ota post failed: %s" % error, file=sys.stderr)
        sys.exit(1)

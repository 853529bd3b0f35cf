#!/usr/bin/env python3
"""Worst code error of the staircase bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_record import read_codes, window  # noqa: E402

FIRST_CLOCK = 10
LAST_CLOCK = 43
LSB = 1.0 / 64
SAMPLE_DELAY = 2


def expected_codes(vd):
    """floor(vd / LSB) + 32, clamped to the output range."""
    return np.clip(np.floor(np.asarray(vd) / LSB) + 32, 0, 63).astype(int)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / 'codes_record.txt'} at vdd {vdd} V")
    clocks, codes, ready, analog = read_codes(folder / "codes_record.txt", vdd, extra=1)
    count = LAST_CLOCK - FIRST_CLOCK + 1
    measured = window(clocks, codes, ready, FIRST_CLOCK, count)

    # Take the input at the rising edge before the sampling edge
    vd = np.array([analog[clocks == clock - SAMPLE_DELAY, 0][0] for clock in range(FIRST_CLOCK, LAST_CLOCK + 1)])
    expected = expected_codes(vd)
    errors = np.abs(measured - expected)
    for clock, code, target in zip(range(FIRST_CLOCK, LAST_CLOCK + 1), measured, expected):
        print(f"clock {clock}: code {code}, expected {target}" + ("" if code == target else "  <-- miss"))
    print(f"code_error_lsb = {errors.max()}")


if __name__ == "__main__":
    main()

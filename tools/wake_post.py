#!/usr/bin/env python3
"""Wake time and first code of the wake bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_record import read_codes  # noqa: E402

CASES = ("en", "ramp")


def rising_crossings(times, values, level):
    """Times of every rising crossing of level, interpolated."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    if not found:
        raise ValueError(f"no rising crossing of {level:.3f} V")
    return found


def first_code_error(codes, ready):
    """The first code with ready high against the last code of the run."""
    if not ready[-1]:
        raise ValueError("ready is low at the end of the run")
    first = codes[np.argmax(ready > 0)]
    return abs(int(first) - int(codes[-1]))


def ready_table(path):
    """Times, ready and en from a wrdata file of v(ready) and v(en)."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4:
        raise ValueError(f"{path.name}: expected 4 columns, found {table.shape[1]}")
    return table[:, 0], table[:, 1], table[:, 3]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for case in CASES:
        print(f"case {case}: reading {folder}/wake_{case}_*.txt at vdd {vdd} V")
        times, ready, enable = ready_table(folder / f"wake_{case}_ready.txt")
        # Time ready from its last rise, and count the rises before it as glitches
        rises = rising_crossings(times, ready, vdd / 2)
        ready_ns = 1e9 * (rises[-1] - rising_crossings(times, enable, vdd / 2)[0])
        if ready[-1] < vdd / 2:
            raise ValueError(f"case {case}: ready is low at the end of the run")
        _, codes, flags, _ = read_codes(folder / f"wake_{case}_codes.txt", vdd)
        print(f"case {case}: first code {codes[np.argmax(flags > 0)]}, settled code {codes[-1]}")
        print(f"ready_ns = {ready_ns:.2f}")
        print(f"ready_glitches = {len(rises) - 1}")
        print(f"first_code_error_lsb = {first_code_error(codes, flags)}")


def stuck():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"case stuck bias: reading {folder}/stuck_bias_ready.txt at vdd {vdd} V")

    # Count the rises of ready with the bias held at zero current, which must be none
    times, ready, _ = ready_table(folder / "stuck_bias_ready.txt")
    rises = len(rising_crossings(times, ready, vdd / 2)) if (ready >= vdd / 2).any() else 0
    print(f"case stuck bias: ready peaks at {ready.max():.3f} V")
    print(f"ready_rises = {rises}")


if __name__ == "__main__":
    if sys.argv[1:] == ["stuck"]:
        stuck()
    else:
        main()

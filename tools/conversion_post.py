#!/usr/bin/env python3
"""SNDR of the conversion bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_record import read_codes, window  # noqa: E402
from spectrum import sndr_db  # noqa: E402

FIRST_CLOCK = 10
SAMPLES = 64
CYCLES = 7


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / 'conversion_codes.txt'} at vdd {vdd} V")
    clocks, codes, ready, _ = read_codes(folder / "conversion_codes.txt", vdd)
    record = window(clocks, codes, ready, FIRST_CLOCK, SAMPLES)
    print("codes " + " ".join(str(code) for code in record))
    print(f"sndr_db = {sndr_db(record, CYCLES):.3f}")


if __name__ == "__main__":
    main()

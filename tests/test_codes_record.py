"""Tests of the code read-back"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from codes_record import read_codes, window  # noqa: E402


def write_record(folder, codes, ready, vdd=1.8, level=None):
    times = 25e-9 * np.arange(1, len(codes) + 1)
    columns = []
    for bit in range(6):
        columns += [times, vdd * ((np.asarray(codes) >> bit) & 1)]
    columns += [times, vdd * np.asarray(ready)]
    table = np.column_stack(columns)
    if level is not None:
        table[3, 5] = level
    path = Path(folder) / "codes.txt"
    np.savetxt(path, table)
    return path


class CodesRecordTest(unittest.TestCase):

    def test_codes_come_back_in_order(self):
        print("known codes in, same codes out, LSB first")
        codes = [0, 1, 2, 62, 63, 32, 31, 5]
        with tempfile.TemporaryDirectory() as folder:
            clocks, read, ready, _ = read_codes(write_record(folder, codes, [1] * 8), 1.8)
        self.assertEqual(list(read), codes)
        self.assertEqual(list(clocks), list(range(1, 9)))

    def test_window_refuses_low_ready(self):
        print("a window that reaches a clock with ready low is refused")
        with tempfile.TemporaryDirectory() as folder:
            clocks, codes, ready, _ = read_codes(write_record(folder, [5] * 8, [0, 0, 1, 1, 1, 1, 1, 1]), 1.8)
        self.assertEqual(list(window(clocks, codes, ready, 3, 4)), [5] * 4)
        with self.assertRaises(ValueError):
            window(clocks, codes, ready, 2, 4)
        with self.assertRaises(ValueError):
            window(clocks, codes, ready, 6, 8)

    def test_missing_or_garbled_file_fails(self):
        print("a missing file, a short row and a mid-rail level are refused")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                read_codes(Path(folder) / "none.txt", 1.8)
            path = Path(folder) / "short.txt"
            path.write_text("1e-9 0 2e-9\n")
            with self.assertRaises(ValueError):
                read_codes(path, 1.8)
            with self.assertRaises(ValueError):
                read_codes(write_record(folder, [1] * 8, [1] * 8, level=0.9), 1.8)


if __name__ == "__main__":
    unittest.main(verbosity=1)

"""Tests of the wake measurement"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from wake_post import first_code_error, rising_crossings  # noqa: E402


class WakeTest(unittest.TestCase):

    def test_crossing_is_interpolated(self):
        print("a ramp crosses half its swing at its midpoint")
        times = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(rising_crossings(times, np.array([0.0, 0.0, 1.8, 1.8]), 0.9)[0], 1.5)

    def test_glitch_counts_as_a_second_rise(self):
        print("a glitch before the real rise is a rise of its own")
        values = np.array([0, 1.8, 0, 0, 1.8, 1.8])
        self.assertEqual(len(rising_crossings(np.arange(6.0), values, 0.9)), 2)

    def test_no_crossing_fails(self):
        print("a flat ready is refused")
        with self.assertRaises(ValueError):
            rising_crossings(np.arange(4.0), np.zeros(4), 0.9)

    def test_first_code_error_both_ways(self):
        print("first code above and below the settled code")
        ready = np.array([0, 0, 1, 1, 1])
        self.assertEqual(first_code_error(np.array([0, 0, 30, 32, 32]), ready), 2)
        self.assertEqual(first_code_error(np.array([0, 0, 35, 32, 32]), ready), 3)
        with self.assertRaises(ValueError):
            first_code_error(np.array([0, 0, 0, 0, 0]), np.zeros(5))


if __name__ == "__main__":
    unittest.main(verbosity=1)

"""Tests of the staircase's expected codes"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from codes_post import LSB, expected_codes  # noqa: E402


class ExpectedCodesTest(unittest.TestCase):

    def test_code_centres(self):
        print("code centres map to their own codes")
        centres = [(code - 31.5) * LSB for code in range(64)]
        self.assertEqual(list(expected_codes(centres)), list(range(64)))

    def test_sign_and_scale(self):
        print("a positive input gives a code above 32, a swapped sign below")
        self.assertEqual(expected_codes([3.5 * LSB])[0], 35)
        self.assertEqual(expected_codes([-3.5 * LSB])[0], 28)
        self.assertEqual(expected_codes([0.25])[0], 48)

    def test_over_range_clamps(self):
        print("8 LSB of over-range clamps at 0 and 63")
        self.assertEqual(list(expected_codes([-0.5 - 8 * LSB, 0.5 + 8 * LSB])), [0, 63])


if __name__ == "__main__":
    unittest.main(verbosity=1)

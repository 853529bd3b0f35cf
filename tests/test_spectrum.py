"""Tests of the SNDR measurement"""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spectrum import sndr_db  # noqa: E402


def quantised_sine(bits, samples, cycles, amplitude_dbfs=0.0, offset=0.0):
    full_scale = 2 ** bits
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    amplitude = full_scale / 2 * 10 ** (amplitude_dbfs / 20)
    return np.clip(np.floor(full_scale / 2 + offset + amplitude * np.sin(phase + 0.3)), 0, full_scale - 1)


class SndrTest(unittest.TestCase):

    def test_ideal_six_bit_converter(self):
        print("ideal 6-bit sine, 4096 samples")
        # An ideal 6-bit quantiser near full scale gives 6.02 N + 1.76 dB
        value = sndr_db(quantised_sine(6, 4096, 401, amplitude_dbfs=-0.01), 401)
        self.assertAlmostEqual(value, 6.02 * 6 + 1.76, delta=0.3)

    def test_record_of_the_conversion_bench(self):
        print("ideal 6-bit sine, 64 samples at -0.5 dBFS")
        # A 64-point record of 7 periods lands near the ideal figure less the backoff
        value = sndr_db(quantised_sine(6, 64, 7, amplitude_dbfs=-0.5), 7)
        self.assertGreater(value, 33.5)
        self.assertLess(value, 38.5)

    def test_factor_of_two_in_amplitude(self):
        print("halved amplitude loses 6 dB")
        full = sndr_db(quantised_sine(8, 4096, 401, -0.01), 401)
        half = sndr_db(quantised_sine(8, 4096, 401, -6.03), 401)
        self.assertAlmostEqual(full - half, 6.0, delta=0.6)

    def test_wrong_bin_is_caught(self):
        print("a tone off the named bin reads as noise")
        self.assertLess(sndr_db(quantised_sine(6, 64, 7, -0.5), 9), 0)

    def test_known_noise(self):
        print("sine plus white noise of known power")
        rng = np.random.default_rng(7)
        samples, cycles = 4096, 401
        sine = np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
        noise = rng.normal(0, 0.01, samples)
        expected = 10 * math.log10(0.5 / 0.01 ** 2)
        self.assertAlmostEqual(sndr_db(sine + noise, cycles), expected, delta=0.3)

    def test_inverted_codes_give_the_same_figure(self):
        print("a swapped sign changes nothing, a swapped bit does")
        codes = quantised_sine(6, 64, 7, -0.5)
        self.assertAlmostEqual(sndr_db(63 - codes, 7), sndr_db(codes, 7), places=6)
        garbled = codes.copy()
        garbled[::3] = 63 - garbled[::3]
        self.assertLess(sndr_db(garbled, 7), 20)

    def test_missing_or_garbled_input_fails(self):
        print("empty, short, non-numeric and incoherent records are refused")
        with self.assertRaises(ValueError):
            sndr_db([], 7)
        with self.assertRaises(ValueError):
            sndr_db([1, 2, 3], 1)
        with self.assertRaises(ValueError):
            sndr_db([float("nan")] * 64, 7)
        with self.assertRaises(ValueError):
            sndr_db(np.zeros(64), 8)
        with self.assertRaises(ValueError):
            sndr_db(np.full(64, 32.0), 7)


if __name__ == "__main__":
    unittest.main(verbosity=1)

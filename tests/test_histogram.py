"""Tests of the sine-histogram DNL"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
from histogram import sine_histogram_dnl  # noqa: E402

SAMPLES = 16384
CYCLES = 1021
AMPLITUDE = 32.32


def ideal_transitions(bits=6):
    """Transition k between codes k - 1 and k, in LSB from mid-scale."""
    return np.arange(1, 2 ** bits) - 2 ** (bits - 1) + 0.0


def sine_codes(transitions, amplitude=AMPLITUDE, offset=0.0):
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    return np.searchsorted(transitions, offset + amplitude * np.sin(phase + 0.3), side="right")


def widened(transitions, code, extra):
    """Move the two transitions of a code apart by extra LSB, half each way."""
    moved = transitions.copy()
    moved[code - 1] -= extra / 2
    moved[code] += extra / 2
    return moved


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "histogram.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


class IdealConverterTest(unittest.TestCase):

    # With coherent sampling the phases fall on an even grid, so each
    # cumulative count is within one sample of its exact value. One count moves
    # a transition by at most pi * A / M LSB, which bounds |DNL| near
    # 2 * pi * 32.32 / 16384 = 0.0124 LSB.
    BOUND = 2 * np.pi * AMPLITUDE / SAMPLES * 1.02

    def test_ideal_six_bit_converter(self):
        dnl, missing, worst = sine_histogram_dnl(sine_codes(ideal_transitions()))
        print(f"ideal 6-bit sine, {SAMPLES} samples: worst |DNL| {worst:.4f} LSB, bound {self.BOUND:.4f}")
        self.assertLess(worst, self.BOUND)
        self.assertEqual(missing, [])
        self.assertEqual(len(dnl), 64)
        self.assertTrue(np.isnan(dnl[0]) and np.isnan(dnl[63]))
        self.assertAlmostEqual(worst, np.nanmax(np.abs(dnl)))

    def test_offset_and_amplitude_change_nothing(self):
        print("a sine off centre and 5 % over full scale reads the same")
        codes = sine_codes(ideal_transitions(), amplitude=33.6, offset=0.37)
        self.assertLess(sine_histogram_dnl(codes)[2], 2 * np.pi * 33.6 / SAMPLES * 1.02)

    def test_eight_bits(self):
        print("ideal 8-bit sine with --bits 8")
        codes = sine_codes(ideal_transitions(8), amplitude=4 * AMPLITUDE)
        dnl, missing, worst = sine_histogram_dnl(codes, bits=8)
        self.assertEqual(len(dnl), 256)
        self.assertEqual(missing, [])
        self.assertLess(worst, 4 * self.BOUND)


class CodeErrorTest(unittest.TestCase):

    def test_wide_and_missing_codes(self):
        print("code 20 widened by 0.5 LSB and code 45 left out")
        transitions = widened(ideal_transitions(), 20, 0.5)

        # Close code 45 by moving both its transitions to its centre
        transitions[44] = transitions[45] = 45.5 - 32
        dnl, missing, worst = sine_histogram_dnl(sine_codes(transitions))
        for code, expected in [(19, -0.25), (20, 0.5), (21, -0.25), (44, 0.5), (45, -1.0), (46, 0.5)]:
            self.assertAlmostEqual(dnl[code], expected, delta=0.02, msg=f"code {code}")
        self.assertEqual(dnl[45], -1.0)
        self.assertEqual(missing, [45])
        self.assertEqual(worst, 1.0)

    def test_one_moved_transition(self):
        print("transition 30 moved up by 0.5 LSB")
        transitions = ideal_transitions()
        transitions[29] += 0.5
        dnl = sine_histogram_dnl(sine_codes(transitions))[0]
        self.assertAlmostEqual(dnl[29], 0.5, delta=0.02)
        self.assertAlmostEqual(dnl[30], -0.5, delta=0.02)

    def test_worst_follows_magnitude(self):
        print("+0.4 and -0.6 LSB at codes 15 and 40, in every order")
        for low, high in [(0.4, -0.6), (-0.6, 0.4), (-0.4, 0.6), (0.6, -0.4)]:
            with self.subTest(low=low, high=high):
                transitions = widened(widened(ideal_transitions(), 15, low), 40, high)
                dnl, missing, worst = sine_histogram_dnl(sine_codes(transitions))
                self.assertAlmostEqual(dnl[15], low, delta=0.02)
                self.assertAlmostEqual(dnl[40], high, delta=0.02)
                self.assertAlmostEqual(worst, 0.6, delta=0.02)
                self.assertEqual(missing, [])


class RefusedRecordTest(unittest.TestCase):

    def test_bad_records_fail(self):
        print("empty, fractional, out-of-range and short-swing records are refused")
        codes = sine_codes(ideal_transitions())
        bad = {
            "empty": [],
            "fractional": codes + 0.5,
            "text": codes.astype(str),
            "above range": np.append(codes, 64),
            "below range": np.append(codes, -1),
            "never at code 63": np.minimum(codes, 62),
            "sine under full scale": sine_codes(ideal_transitions(), amplitude=30.5),
            "ends only": [0, 63] * 8,
        }
        for name, record in bad.items():
            with self.subTest(name), self.assertRaises(ValueError):
                sine_histogram_dnl(record)

    def test_whole_floats_are_accepted(self):
        print("codes held as whole floats read the same as integers")
        codes = sine_codes(ideal_transitions())
        self.assertEqual(sine_histogram_dnl(codes.astype(float))[2], sine_histogram_dnl(codes)[2])


class CommandLineTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, lines):
        path = Path(self.folder.name) / name
        path.write_text("".join(f"{line}\n" for line in lines))
        return path

    def test_results_and_dnl_file(self):
        print("command line on a record with code 45 missing")
        transitions = widened(ideal_transitions(), 20, 0.5)
        transitions[44] = transitions[45] = 45.5 - 32
        codes = self.write("codes.txt", sine_codes(transitions))
        table = Path(self.folder.name) / "dnl.txt"
        result = run_tool(codes, "--bits", 6, "--dnl-out", table)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[-2:], ["dnl_lsb = 1.0000", "missing_codes = 1"])
        self.assertFalse(any(line.startswith(("dnl_lsb", "missing_codes")) for line in lines[:-2]))
        columns = np.loadtxt(table)
        self.assertEqual(columns.shape, (62, 2))
        self.assertEqual(list(columns[:, 0]), list(range(1, 63)))
        self.assertAlmostEqual(columns[19, 1], 0.5, delta=0.02)
        self.assertEqual(columns[44, 1], -1.0)

    def test_bad_files_fail(self):
        print("missing, garbled, blank-lined, out-of-range and short-swing files fail")
        codes = list(sine_codes(ideal_transitions()))
        cases = {
            "missing": Path(self.folder.name) / "absent.txt",
            "garbled": self.write("garbled.txt", codes[:100] + ["3x"] + codes[100:]),
            "blank line": self.write("blank.txt", codes[:100] + [""] + codes[100:]),
            "empty": self.write("empty.txt", []),
            "out of range": self.write("range.txt", codes + [64]),
            "short swing": self.write("short.txt", [max(code, 1) for code in codes]),
        }
        for name, path in cases.items():
            with self.subTest(name):
                result = run_tool(path)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("dnl_lsb", result.stdout)
                self.assertNotIn("missing_codes", result.stdout)
                self.assertIn(path.name, result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=1)

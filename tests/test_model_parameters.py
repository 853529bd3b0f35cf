"""Tests of the model's parameter extraction"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_parameters as model  # noqa: E402
from conversion_bench import deck_body, deck_parameter  # noqa: E402

LSB = model.LSB


class CrossingTest(unittest.TestCase):

    def test_known_crossing(self):
        print("crossing of a line at 2.3")
        x = np.arange(0.0, 5.0, 0.25)
        self.assertAlmostEqual(model.crossing(x, x - 2.3, 2.0), 2.3, places=9)

    def test_nearest_of_two_in_both_orders(self):
        print("nearest of crossings at 1 and 5")
        x = np.arange(-2.0, 8.0, 0.125)
        y = (x - 1.0) * (x - 5.0)
        self.assertAlmostEqual(model.crossing(x, y, 1.8), 1.0, places=9)
        self.assertAlmostEqual(model.crossing(x, y, 4.2), 5.0, places=9)
        self.assertAlmostEqual(model.crossing(x, -y, 4.2), 5.0, places=9)

    def test_no_crossing_within_span(self):
        print("no crossing within the span")
        x = np.arange(0.0, 10.0, 0.5)
        self.assertIsNone(model.crossing(x, x - 9.0, 2.0, span=4.0))


class EdgeTest(unittest.TestCase):

    def test_rising_and_falling_apart(self):
        print("rising and falling edges of a pulse")
        times = np.arange(0.0, 10.0, 0.5)
        wave = np.where((times > 2.2) & (times < 6.7), 1.0, 0.0)
        rising = model.edges(times, wave, 0.5, True)
        falling = model.edges(times, wave, 0.5, False)
        self.assertEqual(len(rising), 1)
        self.assertEqual(len(falling), 1)
        self.assertAlmostEqual(rising[0], 2.25)
        self.assertAlmostEqual(falling[0], 6.75)


class FolderFitTest(unittest.TestCase):

    def fitted(self, gain, width_lsb, folder=1):
        vd = np.arange(-40.0, 40.25, 0.25) * LSB
        measured = gain * model.folder_basis(vd, model.IDEAL_TAPS, folder, width_lsb * LSB) - gain
        return model.fit_folder(vd, measured, folder)

    def test_known_folder(self):
        print("fit of a folder of known swing and range")
        gain, width, offset, rms = self.fitted(-0.12, 10.15)
        self.assertAlmostEqual(gain, -0.12, delta=0.002)
        self.assertAlmostEqual(width / LSB, 10.15, delta=0.05)
        self.assertAlmostEqual(offset, 0.12, delta=0.002)
        self.assertLess(rms, 1e-4)

    def test_factor_of_two(self):
        print("twice the swing and half the range")
        gain, width, _, _ = self.fitted(-0.24, 5.0)
        self.assertAlmostEqual(gain, -0.24, delta=0.004)
        self.assertAlmostEqual(width / LSB, 5.0, delta=0.05)

    def test_ideal_fine_crossings(self):
        print("fine signals of an ideal fit cross near their transitions")
        vd = np.arange(-40.0, 40.0, 1 / 32) * LSB
        folders = [(-0.145, 11.2 * LSB, 0.0), (-0.12, 10.15 * LSB, 0.12), (-0.142, 10.85 * LSB, 0.142),
                   (-0.12, 10.15 * LSB, 0.12)]
        signals = model.fine_signals(vd, model.IDEAL_TAPS, folders)
        x = vd / LSB + 32
        for j in range(1, 64):
            found = model.crossing(x, signals[j % 16], j)
            self.assertIsNotNone(found, f"transition {j}")
            self.assertLess(abs(found - j), 0.5, f"transition {j}")


    def test_interpolation_error_moves_its_crossing(self):
        print("an interpolation error of +0.3 LSB moves the crossing of S5 at 37, and no other")
        folders = [(-0.145, 11.2 * LSB, 0.0), (-0.12, 10.15 * LSB, 0.12), (-0.142, 10.85 * LSB, 0.142),
                   (-0.12, 10.15 * LSB, 0.12)]
        static = {"taps": model.IDEAL_TAPS, "folders": folders, "interpolation": np.zeros(65)}
        vd = np.arange(-40.0, 40.0, 1 / 32) * LSB
        x = vd / LSB + 32
        before = model.model_fine_signal(vd, static, 5)
        static["interpolation"][37] = 0.3
        after = model.model_fine_signal(vd, static, 5)
        self.assertAlmostEqual(model.crossing(x, after, 37) - model.crossing(x, before, 37), 0.3, delta=0.01)
        self.assertAlmostEqual(model.crossing(x, after, 21), model.crossing(x, before, 21), places=9)


class ComparatorOffsetTest(unittest.TestCase):

    def test_step_in_the_middle(self):
        print("decisions stepping at zero")
        self.assertAlmostEqual(model.comparator_offset([0, 0, 1, 1]), 0.0)

    def test_sign_of_an_early_step(self):
        print("an early step reads as a positive offset, a late one as negative")
        self.assertAlmostEqual(model.comparator_offset([0, 1, 1, 1]), 0.4e-3)
        self.assertAlmostEqual(model.comparator_offset([0, 0, 0, 1]), -0.4e-3)

    def test_refused_decisions(self):
        print("no step, a step down, two steps")
        for decisions in ([1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1], [0, 1]):
            with self.assertRaises(ValueError):
                model.comparator_offset(decisions)


class StrobeFitTest(unittest.TestCase):

    def test_known_share_and_offsets(self):
        print("one settled share, an offset for each signal")
        settled = np.array([[-0.10, 0.02, 0.15], [0.12, -0.05, 0.01], [0.03, 0.09, -0.14]])
        offsets = np.array([0.002, -0.004, 0.0])
        share, found = model.strobe_fit(settled, 0.8 * settled + offsets[:, None])
        self.assertAlmostEqual(share, 0.8, places=9)
        np.testing.assert_allclose(found, offsets, atol=1e-12)

    def test_half_the_share(self):
        print("half the share")
        settled = np.array([[-0.10, 0.02, 0.15], [0.12, -0.05, 0.01]])
        share, _ = model.strobe_fit(settled, 0.4 * settled)
        self.assertAlmostEqual(share, 0.4, places=9)

    def test_refused_fits(self):
        print("no spread, a share that is no settling, mismatched shapes")
        flat = np.full((2, 3), 0.05)
        with self.assertRaises(ValueError):
            model.strobe_fit(flat, flat)
        settled = np.array([[-0.1, 0.1], [0.1, -0.1]])
        with self.assertRaises(ValueError):
            model.strobe_fit(settled, -settled)
        with self.assertRaises(ValueError):
            model.strobe_fit(settled, settled[:, :1])


class FileTest(unittest.TestCase):

    def test_garbled_and_missing_columns(self):
        print("garbled, short and missing ngspice files")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "data.txt"
            path.write_text("0 1 0 2\n1 1 1 x\n")
            with self.assertRaises(ValueError):
                model.read_columns(path, 2)
            path.write_text("0 1 0 2\n1 1 1 3\n")
            with self.assertRaises(ValueError):
                model.read_columns(path, 3)
            path.write_text("0 1 0 nan\n")
            with self.assertRaises(ValueError):
                model.read_columns(path, 2)
            with self.assertRaises(OSError):
                model.read_columns(Path(folder) / "absent.txt", 2)

    def test_parameter_file(self):
        print("parameter file lines")
        parameters = {"taps": model.IDEAL_TAPS, "folders": [(-0.1, 0.15, 0.0)] * 4, "interpolation": np.zeros(65),
                      "coarse": np.zeros(3), "hold_gain": 1.0, "hold_memory": 0.0, "aperture": 80e-12,
                      "settling": 0.75, "node_offset": np.full(16, 1e-4), "comparator_offset": 0.0}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            model.write_parameters(path, parameters, noise_rms=0.89e-3)
            lines = path.read_text().splitlines()
        self.assertEqual(len(lines), 25 + 12 + 65 + 3 + 6 + 16)
        self.assertIn("node_offset 15 0.0001", lines)
        self.assertIn("aperture_ns 0 0.08", lines)
        self.assertIn("noise_rms 0 0.00089", lines)
        self.assertTrue(all(len(line.split()) == 3 for line in lines))


class ConversionDeckTest(unittest.TestCase):

    def test_deck_body_and_parameters(self):
        print("conversion deck as the command runs it")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "deck.sp"
            path.write_text("* title\n.lib /kit/models.lib tt\n.include spice/top.spice\n.param vdd=1.8\n"
                            ".param fin=4.375meg\n.param noise_rms=0.89m\nvdd vdd 0 {vdd}\n.end\n")
            body = deck_body(path)
            self.assertEqual(body[0], f'.include "{model.ROOT / "spice/top.spice"}"')
            self.assertFalse(any(line.startswith((".lib", ".end", "* title", ".param vdd")) for line in body))
            self.assertIn("vdd vdd 0 {vdd}", body)
            self.assertEqual(deck_parameter(path, "fin"), 4.375e6)
            self.assertAlmostEqual(deck_parameter(path, "noise_rms"), 0.89e-3)
            with self.assertRaises(ValueError):
                deck_parameter(path, "peak")


if __name__ == "__main__":
    unittest.main()

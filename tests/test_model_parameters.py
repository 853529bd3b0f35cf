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


def held_run(levels, gain, memory):
    """Held values of a hold with this gain curve and memory, the first one settled at its level."""
    held = [gain(levels[0]) * levels[0]]
    for level in levels[1:]:
        held.append((1 - memory) * gain(level) * level + memory * held[-1])
    return np.array(held)


class HoldCurveTest(unittest.TestCase):

    def test_known_curve_and_memory(self):
        print("gain 1.2 % high at -28.5 LSB and 0.5 % high at +28.5 LSB, memory 0.01")
        levels = np.array([-28.5, 28.5, -28.5, 17, 2, -11, 8]) * LSB
        gains = {-28.5: 1.012, 28.5: 1.005, 17: 1.006, 2: 1.005, -11: 1.008, 8: 1.0055}
        held = held_run(levels, lambda level: gains[round(level / LSB, 3)], 0.01)
        memory, found_levels, found_gains = model.hold_curve(levels, held)
        self.assertAlmostEqual(memory, 0.01, places=9)
        np.testing.assert_allclose(found_levels / LSB, sorted(gains))
        np.testing.assert_allclose(found_gains, [gains[level] for level in sorted(gains)], atol=1e-9)

    def test_levels_in_either_order(self):
        print("the same levels met in another order give the same curve")
        gain = lambda level: 1.0 + 0.004 * level / (32 * LSB)  # noqa: E731
        first = np.array([-20, 20, -20, 5, -5]) * LSB
        second = np.array([20, -20, 20, -5, 5]) * LSB
        _, levels_first, gains_first = model.hold_curve(first, held_run(first, gain, -0.003))
        _, levels_second, gains_second = model.hold_curve(second, held_run(second, gain, -0.003))
        np.testing.assert_allclose(levels_first, levels_second)
        np.testing.assert_allclose(gains_first, gains_second, atol=1e-9)
        np.testing.assert_allclose(gains_first, [gain(level) for level in levels_first], atol=1e-9)
        self.assertLess(gains_first[0], gains_first[-1])

    def test_gain_between_and_beyond(self):
        print("gain linear between levels and flat beyond them")
        levels, gains = np.array([-0.4, 0.1, 0.3]), np.array([1.012, 1.004, 1.006])
        self.assertAlmostEqual(float(model.hold_gain_at(-0.15, levels, gains)), 1.008)
        self.assertAlmostEqual(float(model.hold_gain_at(0.2, levels, gains)), 1.005)
        self.assertAlmostEqual(float(model.hold_gain_at(-0.6, levels, gains)), 1.012)
        self.assertAlmostEqual(float(model.hold_gain_at(0.5, levels, gains)), 1.006)

    def test_refused_runs(self):
        print("no repeated level, a repeat of the settled first level only, a zero level, nan, mismatched lengths")
        gain = lambda level: 1.01  # noqa: E731
        for levels in ([-20, 20, 5, -5], [-20, -20, 20, 5], [-20, 20, 0, -20]):
            levels = np.array(levels) * LSB
            with self.assertRaises(ValueError):
                model.hold_curve(levels, held_run(levels, gain, 0.0))
        levels = np.array([-20, 20, -20]) * LSB
        held = held_run(levels, gain, 0.0)
        held[1] = np.nan
        with self.assertRaises(ValueError):
            model.hold_curve(levels, held)
        with self.assertRaises(ValueError):
            model.hold_curve(levels, held[:2])


class ShareFitTest(unittest.TestCase):

    settled = np.array([-0.040, 0.035, -0.020, 0.002, 0.030, -0.033, 0.015, -0.008])

    def test_known_share_and_offset(self):
        print("share 0.76 and an offset of +3 mV")
        share, offset = model.share_fit(self.settled, 0.76 * self.settled + 0.003)
        self.assertAlmostEqual(share, 0.76, places=9)
        self.assertAlmostEqual(offset, 0.003, places=9)

    def test_half_share_and_negative_offset(self):
        print("share 0.44 and an offset of -2 mV")
        share, offset = model.share_fit(self.settled, 0.44 * self.settled - 0.002)
        self.assertAlmostEqual(share, 0.44, places=9)
        self.assertAlmostEqual(offset, -0.002, places=9)

    def test_refused_fits(self):
        print("one sign only, too small, an inverted signal, nan, mismatched lengths")
        with self.assertRaises(ValueError):
            model.share_fit(np.abs(self.settled), 0.8 * np.abs(self.settled))
        with self.assertRaises(ValueError):
            model.share_fit(0.1 * self.settled, 0.08 * self.settled)
        with self.assertRaises(ValueError):
            model.share_fit(self.settled, -0.8 * self.settled)
        strobed = 0.8 * self.settled
        strobed[3] = np.nan
        with self.assertRaises(ValueError):
            model.share_fit(self.settled, strobed)
        with self.assertRaises(ValueError):
            model.share_fit(self.settled, strobed[:-1])

    def test_folder_shares_inside_the_interpolation(self):
        print("S1 to S3 weigh the shares of F0 and F1, S13 to S15 those of F3 and the inverted F0")
        folders = [(-0.145, 11.2 * LSB, 0.0), (-0.12, 10.15 * LSB, 0.12), (-0.142, 10.85 * LSB, 0.142),
                   (-0.12, 10.15 * LSB, 0.12)]
        vd = np.arange(-30.0, 30.0, 1.5) * LSB
        shares = (0.76, 0.88, 0.9, 0.86)
        plain = model.fine_signals(vd, model.IDEAL_TAPS, folders)
        shared = model.fine_signals(vd, model.IDEAL_TAPS, folders, shares)
        for f in range(4):
            np.testing.assert_allclose(shared[4 * f], shares[f] * plain[4 * f], atol=1e-12)
        np.testing.assert_allclose(shared[1], (3 * 0.76 * plain[0] + 0.88 * plain[4]) / 4, atol=1e-12)
        np.testing.assert_allclose(shared[15], (0.86 * plain[12] - 3 * 0.76 * plain[0]) / 4, atol=1e-12)


class ShareSpreadTest(unittest.TestCase):

    def test_known_spread_in_both_orders(self):
        print("shares 0.8 and 0.88 in either order spread 10 %")
        self.assertAlmostEqual(model.share_spread_pct([0.8, 0.84, 0.88]), 10.0, places=9)
        self.assertAlmostEqual(model.share_spread_pct([0.88, 0.84, 0.8]), 10.0, places=9)
        self.assertAlmostEqual(model.share_spread_pct([0.6, 0.9]), 50.0, places=9)

    def test_equal_shares(self):
        print("equal shares spread 0 %")
        self.assertEqual(model.share_spread_pct([0.85] * 16), 0.0)

    def test_refused_shares(self):
        print("one share, a zero or negative share, nan")
        for shares in ([0.8], [0.8, 0.0], [0.8, -0.8], [0.8, np.nan], []):
            with self.assertRaises(ValueError):
                model.share_spread_pct(shares)


class CrossingOffsetTest(unittest.TestCase):

    def test_offset_from_the_samples_near_the_crossing_in_both_orders(self):
        print("offset as the mean of the samples near the crossing, in either order")
        dynamic = np.array([[0.030, -0.001, 0.010], [-0.004, 0.025, 0.003]])
        at_strobe = dynamic + np.array([[0.004, -0.002, 0.001], [0.005, 0.0, 0.0015]])
        offsets, counts = model.crossing_offsets(dynamic, at_strobe, near=0.02)
        np.testing.assert_allclose(offsets, [-0.0005, 0.00325], atol=1e-12)
        self.assertEqual(list(counts), [2, 2])
        offsets, counts = model.crossing_offsets(dynamic[:, ::-1], at_strobe[:, ::-1], near=0.02)
        np.testing.assert_allclose(offsets, [-0.0005, 0.00325], atol=1e-12)
        print("a signal with no sample near its crossing takes its nearest one")
        offsets, counts = model.crossing_offsets(dynamic, at_strobe, near=0.0005)
        np.testing.assert_allclose(offsets, [-0.002, 0.0015], atol=1e-12)
        self.assertEqual(list(counts), [1, 1])

    def test_refused_samples(self):
        print("mismatched shapes, no sample, nan")
        dynamic = np.array([[0.03, -0.001]])
        with self.assertRaises(ValueError):
            model.crossing_offsets(dynamic, dynamic[:, :1])
        with self.assertRaises(ValueError):
            model.crossing_offsets(np.zeros((2, 0)), np.zeros((2, 0)))
        with self.assertRaises(ValueError):
            model.crossing_offsets(dynamic, np.array([[0.03, np.nan]]))


class InputSourceTest(unittest.TestCase):

    def test_levels_at_each_sampling_edge(self):
        print("the input source holds each level at its sampling edge and crosses zero on the ramp")
        line = model.input_source()
        values = line[line.index("(") + 1:line.index(")")].split()
        times = np.array([float(value.rstrip("n")) * 1e-9 for value in values[0::2]])
        levels = np.array([float(value) for value in values[1::2]])
        self.assertTrue(np.all(np.diff(times) > 0))
        falls = model.FIRST_FALL + model.PERIOD * np.arange(model.SAMPLES)
        np.testing.assert_allclose(np.interp(falls[:-1], times, levels) / LSB, model.SAMPLE_LEVELS, atol=1e-9)
        self.assertAlmostEqual(float(np.interp(falls[-1], times, levels)), 0.0, places=9)
        self.assertAlmostEqual(float(np.interp(falls[-1] + 1e-9, times, levels)) / LSB, 2.0, places=6)
        self.assertGreaterEqual(times[-1], model.STOP)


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
                      "coarse": np.zeros(3), "hold_levels": np.array([-0.4, 0.2]),
                      "hold_gains": np.array([1.012, 1.005]), "hold_memory": 0.0, "aperture": 80e-12, "folder_shares": [0.76, 0.88, 0.88, 0.88],
                      "node_offset": np.full(16, 1e-4), "comparator_offset": 0.0}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            model.write_parameters(path, parameters, noise_rms=0.89e-3)
            lines = path.read_text().splitlines()
        self.assertEqual(len(lines), 25 + 12 + 65 + 3 + 4 + 4 + 4 + 16)
        self.assertIn("node_offset 15 0.0001", lines)
        self.assertIn("hold_level 0 -0.4", lines)
        self.assertIn("hold_gain 1 1.005", lines)
        self.assertIn("folder_share 0 0.76", lines)
        self.assertIn("aperture_ns 0 0.08", lines)
        self.assertIn("noise_rms 0 0.00089", lines)
        self.assertTrue(all(len(line.split()) == 3 for line in lines))


class ModelHoldCurveTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = model.compile_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def extremes(self, lines, name):
        path = Path(self.folder.name) / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        codes = model.run_record(self.folder.name, self.image, path, name, 40e6 / 256, 26.5 * LSB, 10.0, 256, 20)
        return codes.min(), codes.max()

    def test_gain_on_one_side(self):
        print("a gain of 28.5 / 26.5 above zero lifts the positive peak of a 26.5 LSB sine by two codes")
        self.assertEqual(self.extremes(["hold_level 0 0", "hold_gain 0 1"], "flat"), (5, 58))
        curve = ["hold_level 0 0", "hold_gain 0 1", f"hold_level 1 {26.5 * LSB}", f"hold_gain 1 {28.5 / 26.5}"]
        self.assertEqual(self.extremes(curve, "rising"), (5, 60))

    def test_refused_files(self):
        print("falling levels, a gain without its level, an index past the table, the old settling line")
        for lines in (["hold_level 0 0.1", "hold_gain 0 1", "hold_level 1 0.05", "hold_gain 1 1"],
                      ["hold_level 0 0", "hold_gain 0 1", "hold_gain 1 1.01"],
                      ["hold_level 16 0", "hold_gain 16 1"], ["hold_level 0 0", "hold_gain 0 1", "settling 0 0.8"]):
            with self.assertRaises(RuntimeError):
                self.extremes(lines, "refused")


class ConversionDeckTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "deck.sp"

    def test_deck_body_and_parameters(self):
        print("conversion deck as the command runs it")
        path = self.path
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

    def test_another_frequency(self):
        print("conversion deck with 31 periods in 64 samples")
        path = self.path
        path.write_text("* title\n.param fin=4.375meg\n.param phase={30 + 360 * fin * 11 * 25n}\n.end\n")
        body = deck_body(path, {"fin": 40e6 * 31 / 64})
        self.assertIn(".param fin=19375000", body)
        self.assertNotIn(".param fin=4.375meg", body)
        self.assertIn(".param phase={30 + 360 * fin * 11 * 25n}", body)
        path.write_text("* title\n.param freq=4.375meg\n.end\n")
        with self.assertRaises(ValueError):
            deck_body(path, {"fin": 19.375e6})

    def test_another_phase(self):
        print("conversion deck with its samples 1.2 degrees earlier on the sine")
        path = self.path
        path.write_text("* title\n.param fin=4.375meg\n.param record_phase=30\n"
                        ".param phase={record_phase + 360 * fin * 11 * 25n}\n.end\n")
        self.assertEqual(deck_parameter(path, "record_phase"), 30)
        body = deck_body(path, {"record_phase": 28.8})
        self.assertIn(".param record_phase=28.8", body)
        self.assertIn(".param fin=4.375meg", body)
        with self.assertRaises(ValueError):
            deck_body(path, {"record_phase": 28.8, "start_phase": 1})


if __name__ == "__main__":
    unittest.main()

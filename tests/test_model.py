"""Tests of the real-number model"""
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import ramp, spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = model.LSB
PERIOD = 5e-9
TRACK = PERIOD / 2


def ideal_ramp():
    """Return levels in LSB from -16.5 to +16.5 in steps of 0.25, offset so that none sits on a threshold."""
    return np.arange(-16.5, 16.5 + 1e-9, 0.25) + 0.0625


def expected_codes(levels_lsb, thresholds_lsb):
    return np.array([int(np.sum(np.asarray(thresholds_lsb) < level)) for level in levels_lsb])


class ModelCase(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="nwf_model_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def model(self, parameters, name="parameters.txt"):
        path = self.folder / name
        model.write_parameters(parameters, path)
        return model.Model(self.folder, path)


class IdealQuantiser(ModelCase):

    def test_slow_ramp_gives_the_ideal_codes(self):
        print("model: thresholds at (k - 16) LSB give the ideal code at every level of a slow ramp", flush=True)
        levels = ideal_ramp()
        codes = self.model(model.ideal_parameters()).levels(8, 1, 0.0, levels * LSB)
        np.testing.assert_array_equal(codes, expected_codes(levels, np.arange(1, 32) - 16))

    def test_trim_code_selects_its_taps(self):
        print("model: the trim input selects its own row of taps", flush=True)
        parameters = model.ideal_parameters()
        parameters["taps"][3] = model.COMMON_MODE + (parameters["taps"][3] - model.COMMON_MODE) * 31 / 30
        levels = ideal_ramp()
        instance = self.model(parameters)
        np.testing.assert_array_equal(instance.levels(8, 1, 0.0, levels * LSB),
                                      expected_codes(levels, np.arange(1, 32) - 16))
        np.testing.assert_array_equal(instance.levels(3, 1, 0.0, levels * LSB),
                                      expected_codes(levels, (np.arange(1, 32) - 16) * 31 / 30))


class Offsets(ModelCase):

    def transitions(self, instance, seed=1, sigma=0.0):
        levels = np.arange(-16.5, 16.5 + 1e-9, 0.01)
        codes = instance.levels(8, seed, sigma, levels * LSB)
        return ramp.transitions(levels, codes)

    def test_slice_offset_moves_its_own_transition(self):
        print("model: an offset of slice 31 moves T31 up and, mirrored, T1 down, and no other", flush=True)
        clean = self.transitions(self.model(model.ideal_parameters({16: 0.0, 30: 0.0, 31: 0.0})))
        shifted = self.transitions(self.model(model.ideal_parameters({16: 0.0, 30: 0.0, 31: 0.3 * LSB}), "moved.txt"))
        moves = {k: shifted[k] - clean[k] for k in range(1, 32)}
        self.assertAlmostEqual(moves[31], 0.3, delta=0.011)
        self.assertAlmostEqual(moves[1], -0.3, delta=0.011)
        for k in range(2, 31):
            self.assertAlmostEqual(moves[k], 0.0, delta=1e-9, msg=f"T{k} moved")

    def test_offset_at_the_centre_moves_every_transition(self):
        print("model: an offset of slice 16 alone moves every transition by itself", flush=True)
        found = self.transitions(self.model(model.ideal_parameters({16: 0.5 * LSB, 31: 0.5 * LSB})))
        for k in range(1, 32):
            self.assertAlmostEqual(found[k] - (k - 16), 0.5, delta=0.011)

    def test_random_offsets_move_each_transition_by_its_own_draw(self):
        print("model: each transition moves by the offset drawn for its comparator, as Python draws it", flush=True)
        found = self.transitions(self.model(model.ideal_parameters()), seed=7, sigma=3.0)
        drawn = model.random_offsets(7, 3.0) / LSB
        self.assertGreater(np.max(np.abs(drawn)), 0.05)
        for k in range(1, 32):
            self.assertAlmostEqual(found[k] - (k - 16), drawn[k - 1], delta=0.011, msg=f"T{k}")

    def test_random_offsets_have_the_sigma_asked(self):
        print("model: the drawn offsets have the sigma asked and differ between seeds", flush=True)
        values = np.concatenate([model.random_offsets(seed, 6.0) for seed in range(1, 101)])
        self.assertAlmostEqual(np.std(values) * 1e3, 6.0, delta=0.3)
        self.assertAlmostEqual(np.mean(values) * 1e3, 0.0, delta=0.4)
        self.assertFalse(np.allclose(model.random_offsets(1, 6.0), model.random_offsets(2, 6.0)))
        np.testing.assert_array_equal(model.random_offsets(5, 0.0), np.zeros(31))

    def test_twin_agrees_with_the_model(self):
        print("model: the Python twin gives the model's codes on a fine ramp with offsets and a held error", flush=True)
        parameters = model.ideal_parameters({16: 1e-3, 24: -2e-3, 31: 3e-3})
        parameters["held_error"] = [(-0.35, 3e-3), (0.0, 0.5e-3), (0.35, -3e-3)]
        levels = np.arange(-16.5, 16.5 + 1e-9, 0.013)
        codes = self.model(parameters).levels(6, 11, 6.0, levels * LSB)
        twin = model.Twin(parameters)
        np.testing.assert_array_equal(codes, twin.codes(twin.thresholds(6, 11, 6.0), levels * LSB))

    def test_held_error_moves_the_transitions(self):
        print("model: a held error of +5 mV moves every transition down by 5 mV", flush=True)
        parameters = model.ideal_parameters()
        parameters["held_error"] = [(-0.4, 5e-3), (0.4, 5e-3)]
        found = self.transitions(self.model(parameters))
        for k in range(1, 32):
            self.assertAlmostEqual(found[k] - (k - 16), -5e-3 / LSB, delta=0.011)


class TrackAndHold(ModelCase):

    def test_held_values_follow_the_switch_time_constant(self):
        print("model: the held value after a step follows exp(-t / ((50 + Ron(vin)) C)) over each track phase", flush=True)
        parameters = model.ideal_parameters()
        parameters["on_resistance"]["p"] = [(0.8, 20.0), (1.2, 2000.0)]
        parameters["hold_capacitance"] = {"p": 1.0e-12, "n": 1.5e-12}
        levels = np.array([0.0] * 4 + [12.0] * 5)
        _, held = self.model(parameters).levels(8, 1, 0.0, levels * LSB, held=True)

        # each side settles from its last held value over the track phase and the aperture delay
        track = TRACK + parameters["aperture_delay"]
        vinp, vinn = 1.0 + 6 * LSB, 1.0 - 6 * LSB
        resistance_p = 20.0 + (vinp - 0.8) / 0.4 * 1980.0
        hold_p, hold_n = 1.0, 1.0
        expected = []
        for level in levels:
            if level > 0:
                hold_p = vinp + (hold_p - vinp) * math.exp(-track / ((50 + resistance_p) * 1.0e-12))
                hold_n = vinn + (hold_n - vinn) * math.exp(-track / ((50 + 20.0) * 1.5e-12))
            expected.append(hold_p - hold_n)
        np.testing.assert_allclose(held, expected, atol=1e-9)
        self.assertLess(held[4], 0.95 * 12 * LSB)

    def test_sine_of_the_ideal_quantiser(self):
        print("model: a -0.5 dBFS sine near Nyquist on the ideal quantiser gives the SNDR of ideal quantisation", flush=True)
        instance = self.model(model.ideal_parameters())
        codes = instance.sine(8, 1, 0.0, model.SINE_AMPLITUDE, 509, 1024)
        result = spectrum.analyse(codes, 509, length=1024)

        # the same sine quantised in Python, delayed by the aperture and the tracking lag
        index = np.arange(1024)
        lag = 100e-12 - 70 * 1.2e-12
        values = model.SINE_AMPLITUDE * np.sin(2 * np.pi * 509 / 1024 * index + 2 * np.pi * 509 / 1024 / PERIOD * lag)
        ideal = spectrum.analyse(expected_codes(values / LSB, np.arange(1, 32) - 16), 509, length=1024)
        self.assertAlmostEqual(result["sndr_db"], ideal["sndr_db"], delta=0.5)
        self.assertGreater(result["sndr_db"], 29.0)


class ParameterFiles(ModelCase):

    def run_with(self, path):
        instance = model.Model(self.folder, path)
        with self.assertRaises(RuntimeError) as caught:
            instance.levels(8, 1, 0.0, [0.0])
        return str(caught.exception)

    def test_missing_file_fails(self):
        print("model: a missing parameter file fails", flush=True)
        self.assertIn("cannot open", self.run_with(self.folder / "absent.txt"))

    def test_garbled_files_fail(self):
        print("model: garbled parameter files fail, each for its own reason", flush=True)
        for name, reason in (("model_no_title.txt", "does not start with"),
                             ("model_not_a_number.txt", "expected tap"),
                             ("model_trailing_word.txt", "expected on_resistance"),
                             ("model_unknown_keyword.txt", "unknown keyword"),
                             ("model_falling_points.txt", "must rise"),
                             ("model_missing_taps.txt", "lacks tap")):
            with self.subTest(name=name):
                self.assertIn(reason, self.run_with(CASES / name))

    def test_truncated_file_fails(self):
        print("model: a parameter file cut short fails", flush=True)
        path = self.folder / "whole.txt"
        model.write_parameters(model.ideal_parameters(), path)
        lines = path.read_text().splitlines()
        (self.folder / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
        self.assertIn("lacks tap 15 31", self.run_with(self.folder / "short.txt"))


def trimmable_parameters(centre_span=30.0):
    """Return an ideal converter whose span grows 0.5 LSB a trim code and is centre_span LSB at code 8."""
    parameters = model.ideal_parameters()
    for code in range(model.CODES):
        scale = (centre_span + (code - 8) * 0.5) / 30
        parameters["taps"][code] = model.COMMON_MODE + (np.arange(1, 32) - 16) * LSB / 2 * scale
    return parameters


class Span(unittest.TestCase):

    def test_span_error_of_known_spans(self):
        print("model: the span error is T31 - T1 - 30 LSB, with its sign, at each trim code", flush=True)
        twin = model.Twin(trimmable_parameters())
        for code, expected in ((8, 0.0), (10, 1.0), (4, -2.0)):
            self.assertAlmostEqual(model.span_error(twin, twin.thresholds(code, 1, 0.0)), expected, places=6)

    def test_span_error_follows_the_held_error(self):
        print("model: a held gain of 1 % shrinks the span by 0.3 LSB", flush=True)
        parameters = trimmable_parameters()
        parameters["held_error"] = [(-0.4, -0.004), (0.4, 0.004)]
        twin = model.Twin(parameters)
        self.assertAlmostEqual(model.span_error(twin, twin.thresholds(8, 1, 0.0)), 30 / 1.01 - 30, places=4)

    def test_trim_share_of_trimmable_and_untrimmable_ladders(self):
        print("model: every die of a trimmable ideal ladder trims within 0.5 LSB, none of a fixed span 1 LSB wide", flush=True)
        self.assertEqual(model.trim_share(trimmable_parameters(31.0), dies=range(1, 11), sigma_mv=0.0), (1.0, 0))
        fixed = model.ideal_parameters()
        fixed["taps"][:] = model.COMMON_MODE + (np.arange(1, 32) - 16) * LSB / 2 * 31 / 30
        self.assertEqual(model.trim_share(fixed, dies=range(1, 11), sigma_mv=0.0)[0], 0.0)


class Encoder(unittest.TestCase):

    def test_single_bubble_is_removed(self):
        print("model: the Python encoder removes a single bubble as nwf_logic does", flush=True)
        decided = np.zeros(31, bool)
        decided[:12] = True
        decided[5] = False
        decided[14] = True
        self.assertEqual(model.encode(decided)[0], 12)

    def test_ends(self):
        print("model: the encoder gives 0 and 31 at the ends", flush=True)
        self.assertEqual(model.encode(np.zeros(31, bool))[0], 0)
        self.assertEqual(model.encode(np.ones(31, bool))[0], 31)


class Spur(unittest.TestCase):

    def test_sfdr_picks_the_largest_spur_in_both_orders(self):
        print("spectrum: SFDR is set by the larger of two spurs, whichever comes first", flush=True)
        index = np.arange(128)
        signal = np.sin(2 * np.pi * 61 * index / 128)
        for first, second in ((0.01, 0.003), (0.003, 0.01)):
            record = signal + first * np.sin(2 * np.pi * 20 * index / 128) + second * np.sin(2 * np.pi * 40 * index / 128)
            self.assertAlmostEqual(spectrum.analyse(record, 61, length=128)["sfdr_db"], 40.0, places=6)

    def test_sfdr_counts_a_harmonic(self):
        print("spectrum: a folded third harmonic 30 dB down sets SFDR 30 dB", flush=True)
        index = np.arange(128)
        record = np.sin(2 * np.pi * 61 * index / 128) + 10 ** (-30 / 20) * np.sin(2 * np.pi * 183 * index / 128)
        self.assertAlmostEqual(spectrum.analyse(record, 61, length=128)["sfdr_db"], 30.0, places=6)


if __name__ == "__main__":
    unittest.main()

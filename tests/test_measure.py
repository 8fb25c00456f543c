"""Tests of the measurements"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import density, held, ramp, records, spectrum, trim, wake  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(length, signal_bin, amplitude=1.0, phase=0.3):
    index = np.arange(length)
    return amplitude * np.sin(2 * np.pi * signal_bin * index / length + phase)


def quantiser(span):
    thresholds = np.array([(k - 16) * span / 30 for k in range(1, 32)])
    return lambda levels: np.array([int(np.sum(thresholds < level)) for level in np.atleast_1d(levels)])


class Spectrum(unittest.TestCase):

    def test_sndr_of_two_tones(self):
        print("spectrum: a tone 30 dB below the signal gives SNDR 30 dB", flush=True)
        record = sine(64, 31) + sine(64, 7, amplitude=10 ** (-30 / 20), phase=1.1)
        result = spectrum.analyse(record, 31, length=64)
        self.assertAlmostEqual(result["sndr_db"], 30.0, places=6)

    def test_sndr_of_a_tone_at_nyquist_bin_edge(self):
        print("spectrum: noise power counts once however it is split", flush=True)
        rng = np.random.default_rng(3)
        noise = rng.standard_normal(4096) * 0.01
        record = sine(4096, 2039) + noise
        expected = 10 * np.log10(0.5 / np.var(noise))
        self.assertAlmostEqual(spectrum.analyse(record, 2039)["sndr_db"], expected, delta=0.1)

    def test_thd_folds_harmonics(self):
        print("spectrum: third harmonic of bin 61 of 128 folds to bin 55", flush=True)
        record = sine(128, 61) + sine(128, 183, amplitude=0.01)
        result = spectrum.analyse(record, 61, length=128)
        self.assertIn(55, result["harmonic_bins"])
        self.assertAlmostEqual(result["thd_dbc"], -40.0, places=6)

    def test_thd_of_the_held_record(self):
        print("spectrum: harmonics 2 to 7 of bin 19 of 40 land in bins 2, 17, 4, 15, 6 and 13", flush=True)
        record = sine(40, 19) + sine(40, 57, amplitude=0.01) + sine(40, 95, amplitude=0.003, phase=2.0)
        result = spectrum.analyse(record, 19, length=40)
        self.assertEqual(result["harmonic_bins"], [2, 4, 6, 13, 15, 17])
        self.assertAlmostEqual(result["thd_dbc"], 10 * np.log10(1e-4 + 9e-6), places=6)

    def test_thd_ignores_a_tone_off_the_harmonics(self):
        print("spectrum: a spur off the harmonic bins is noise, not distortion", flush=True)
        record = sine(128, 61) + sine(128, 20, amplitude=0.01)
        result = spectrum.analyse(record, 61, length=128)
        self.assertLess(result["thd_dbc"], -200)
        self.assertAlmostEqual(result["sndr_db"], 40.0, places=6)

    def test_truncated_record_fails(self):
        print("spectrum: a record one sample short fails", flush=True)
        with self.assertRaises(ValueError):
            spectrum.analyse(sine(64, 31)[:-1], 31, length=64)

    def test_missing_and_garbled_records_fail(self):
        print("spectrum: missing, non-numeric and signal-free records fail", flush=True)
        with self.assertRaises(ValueError):
            spectrum.analyse(None, 31)
        record = sine(64, 31)
        record[5] = np.nan
        with self.assertRaises(ValueError):
            spectrum.analyse(record, 31)
        with self.assertRaises(ValueError):
            spectrum.analyse(np.zeros(64), 31)
        with self.assertRaises(ValueError):
            spectrum.analyse(sine(64, 31), 40)


class Ramp(unittest.TestCase):

    def setUp(self):
        self.levels = np.arange(-16.5, 16.5 + 1e-9, 0.25)
        self.codes = quantiser(30)(self.levels)

    def test_ideal_ramp(self):
        print("ramp: an ideal quantiser misses nothing and has T_k at k - 16", flush=True)
        self.assertEqual(ramp.missing_codes(self.levels, self.codes), [])
        found = ramp.transitions(self.levels, self.codes)
        for k in (1, 16, 31):
            self.assertLessEqual(abs(found[k] - (k - 16)), 0.125 + 1e-9)
        self.assertEqual(ramp.reversals(self.levels, self.codes), 0)

    def test_swapped_code(self):
        print("ramp: codes 10 and 11 swapped give one reversal and T11 below T10's neighbour", flush=True)
        codes = self.codes.copy()
        tens, elevens = codes == 10, codes == 11
        codes[tens], codes[elevens] = 11, 10
        self.assertEqual(ramp.reversals(self.levels, codes), 1)
        found = ramp.transitions(self.levels, codes)
        self.assertAlmostEqual(found[11] - found[10], 0.0)
        self.assertAlmostEqual(found[12] - found[11], 2.0)
        self.assertEqual(ramp.missing_codes(self.levels, codes), [])

    def test_missing_code(self):
        print("ramp: a code stepped over is reported missing", flush=True)
        codes = self.codes.copy()
        codes[codes == 20] = 21
        self.assertEqual(ramp.missing_codes(self.levels, codes), [20])

    def test_largest_difference_both_orders(self):
        print("ramp: the largest transition difference does not depend on the order", flush=True)
        first = {1: 0.0, 2: 1.0, 3: 2.0}
        second = {1: 0.1, 2: 1.4, 3: 2.2}
        self.assertAlmostEqual(ramp.largest_difference(first, second)[0], 0.4)
        self.assertAlmostEqual(ramp.largest_difference(second, first)[0], 0.4)
        second_reordered = {3: 2.6, 2: 1.1, 1: 0.0}
        self.assertEqual(ramp.largest_difference(first, second_reordered), (ramp.largest_difference(second_reordered, first)[0], 3))

    def test_garbled_ramp_fails(self):
        print("ramp: mismatched, falling, fractional or missing ramps fail", flush=True)
        with self.assertRaises(ValueError):
            ramp.missing_codes(self.levels[:-1], self.codes)
        with self.assertRaises(ValueError):
            ramp.missing_codes(self.levels[::-1], self.codes)
        codes = self.codes.astype(float)
        codes[3] = 2.5
        with self.assertRaises(ValueError):
            ramp.transitions(self.levels, codes)
        with self.assertRaises(ValueError):
            ramp.transitions(None, self.codes)


class Density(unittest.TestCase):

    def sine_codes(self, thresholds):
        levels = 16.4 * np.sin(2 * np.pi * 1021 * np.arange(65536) / 65536 + 0.1)
        return np.searchsorted(np.sort(thresholds), levels)

    def test_ideal_sine(self):
        print("density: an ideal quantiser has DNL below 0.05 LSB", flush=True)
        thresholds = np.arange(1, 32) - 16.0
        result = density.linearity(self.sine_codes(thresholds))
        self.assertLess(np.max(np.abs(result["dnl"])), 0.05)

    def test_wide_code_sign(self):
        print("density: T11 moved 0.4 LSB up widens code 10 and narrows code 11", flush=True)
        thresholds = np.arange(1, 32) - 16.0
        thresholds[10] += 0.4
        dnl = density.linearity(self.sine_codes(thresholds))["dnl"]
        self.assertAlmostEqual(dnl[10 - 1], 0.4, delta=0.06)
        self.assertAlmostEqual(dnl[11 - 1], -0.4, delta=0.06)

    def test_garbled_codes_fail(self):
        print("density: out-of-range, empty and clipped-free records fail", flush=True)
        with self.assertRaises(ValueError):
            density.histogram([0, 5, 32])
        with self.assertRaises(ValueError):
            density.histogram([])
        with self.assertRaises(ValueError):
            density.linearity(np.full(100, 12))


class Trim(unittest.TestCase):

    @staticmethod
    def converter(span_at_code_8):
        return lambda code, levels: quantiser(span_at_code_8 + (code - 8) * trim.STEP_LSB)(levels)

    def test_one_step(self):
        print("trim: T31 at 15.3 LSB at code 8 moves the code to 7", flush=True)
        code, history = trim.trim(self.converter(30.6), log=lambda line: None)
        self.assertEqual(code, 7)
        self.assertEqual(history[0][0], trim.WIDEST)

    def test_nominal(self):
        print("trim: a nominal span keeps code 8", flush=True)
        code, _ = trim.trim(self.converter(30.0), log=lambda line: None)
        self.assertEqual(code, 8)

    def test_both_ends_of_the_range(self):
        print("trim: spans 3.5 LSB short and 4 LSB long reach codes 15 and 0", flush=True)
        self.assertEqual(trim.trim(self.converter(26.5), log=lambda line: None)[0], 15)
        self.assertEqual(trim.trim(self.converter(34.0), log=lambda line: None)[0], 0)

    def test_uneven_steps(self):
        print("trim: steps of 0.4 and 0.6 LSB still end at the code nearest 30 LSB", flush=True)

        def uneven(code, levels):
            span = 29.74 + sum(0.4 if step % 2 else 0.6 for step in range(8, code)) \
                - sum(0.4 if step % 2 else 0.6 for step in range(code, 8))
            return quantiser(span)(levels)

        code, history = trim.trim(uneven, log=lambda line: None)
        errors = {entry[0]: entry[2] - entry[1] - 30 for entry in history}
        self.assertLessEqual(abs(errors[code]), 0.3)
        self.assertEqual(code, min(errors, key=lambda key: abs(errors[key])))

    def test_locate_accuracy(self):
        print("trim: two dithered levels locate T1 and T31 within 0.1 LSB", flush=True)
        offsets = trim.dither(seed=1)
        for span in np.linspace(29.0, 33.5, 46):
            measure = quantiser(span)
            first, last = trim.locate(measure(-15 + offsets), measure(15 + offsets))
            self.assertLess(abs(first + span / 2), 0.1)
            self.assertLess(abs(last - span / 2), 0.1)

    def test_asymmetric_ends(self):
        print("trim: T1 and T31 are told apart when only one end moves", flush=True)
        thresholds = np.arange(1, 32) - 16.0
        thresholds[-1] += 0.6
        offsets = trim.dither(seed=2)
        measure = lambda levels: np.array([int(np.sum(thresholds < v)) for v in levels])
        first, last = trim.locate(measure(-15 + offsets), measure(15 + offsets))
        self.assertLess(abs(first + 15), 0.1)
        self.assertGreater(last, 15.3)

    def test_population_of_dies(self):
        print("trim: 1000 dies with uneven steps and 6 mV offsets all trim within one step of their best code",
              flush=True)
        rng = np.random.default_rng(11)
        lsb_mv = 700 / 32
        worst = 0.0
        for _ in range(1000):
            span_at_8 = 30 + rng.uniform(-3.6, 3.6)
            steps = rng.uniform(0.45, 0.6, trim.WIDEST)
            spans = span_at_8 + np.concatenate([[0.0], np.cumsum(steps)]) - np.sum(steps[:8])
            offsets = rng.normal(0, 6 / lsb_mv, 31) + rng.normal(0, 6 / lsb_mv)
            thresholds = [(np.arange(1, 32) - 16) * span / 30 + offsets for span in spans]

            def read(code, levels):
                return [int(np.sum(thresholds[code] < level)) for level in levels]

            errors = np.array([abs(each[30] - each[0] - 30) for each in thresholds])
            best = int(np.argmin(errors))
            local = max(abs(spans[min(best + 1, trim.WIDEST)] - spans[best]), abs(spans[max(best - 1, 0)] - spans[best]))
            code, _ = trim.trim(read, log=lambda line: None)
            worst = max(worst, errors[code] - errors[best] - local)
        self.assertLessEqual(worst, 1e-9)

    def test_far_end_is_read_again(self):
        print("trim: ends 0.8 LSB above both levels are read again near them and located within 0.1 LSB", flush=True)
        thresholds = np.arange(1, 32) - 16.0 + 0.8
        lines = []
        first, last = trim.measure(lambda code, levels: [int(np.sum(thresholds < v)) for v in levels],
                                   8, trim.dither(seed=3), log=lines.append)
        self.assertTrue(any("T1 again" in line for line in lines))
        self.assertTrue(any("T31 again" in line for line in lines))
        self.assertLess(abs(first + 14.2), 0.1)
        self.assertLess(abs(last - 15.8), 0.1)

    def test_wrong_number_of_codes_fails(self):
        print("trim: a read that returns the wrong number of codes fails", flush=True)
        with self.assertRaises(ValueError):
            trim.measure(lambda code, levels: [16] * (len(levels) - 1), 8, trim.dither(), log=lambda line: None)

    def test_dither_is_repeatable(self):
        print("trim: the dither is repeatable and 0.5 LSB rms", flush=True)
        self.assertTrue(np.array_equal(trim.dither(seed=4), trim.dither(seed=4)))
        self.assertAlmostEqual(float(np.std(trim.dither())), 0.5, delta=0.02)

    def test_short_or_garbled_levels_fail(self):
        print("trim: too few codes, codes out of range and an unreachable span fail", flush=True)
        with self.assertRaises(ValueError):
            trim.locate([1] * 31, [30] * 32)
        with self.assertRaises(ValueError):
            trim.locate([1] * 32, [33] * 32)
        with self.assertRaises(ValueError):
            trim.locate([0] * 32, [31] * 32)

    def test_choose_both_directions(self):
        print("trim: a long span lowers the code and a short one raises it", flush=True)
        self.assertEqual(trim.choose(8, 31.0), 6)
        self.assertEqual(trim.choose(8, 29.0), 10)
        self.assertEqual(trim.choose(1, 34.0), 0)
        self.assertEqual(trim.choose(14, 26.0), 15)


class Wake(unittest.TestCase):

    def test_known_wake(self):
        print("wake: the sample after the last wrong code ends the wake-up", flush=True)
        samples = [(4, 13.5, 0), (5, -13.5, 0), (6, 13.5, 27), (7, -13.5, 2), (8, 13.5, 29), (9, -13.5, 2)]
        self.assertEqual(wake.wake_cycle(samples, {13.5: 29, -13.5: 2}), 7)

    def test_latest_level_wins_in_both_orders(self):
        print("wake: the later of two levels sets the wake-up, whichever comes first", flush=True)
        settled = {1: 10, 2: 20}
        early_first = [(0, 1, 0), (1, 2, 0), (2, 1, 10), (3, 2, 0), (4, 1, 10), (5, 2, 20), (6, 1, 10)]
        late_first = [(0, 2, 0), (1, 1, 0), (2, 2, 20), (3, 1, 0), (4, 2, 20), (5, 1, 10), (6, 2, 20)]
        self.assertEqual(wake.wake_cycle(early_first, settled), 4)
        self.assertEqual(wake.wake_cycle(late_first, settled), 4)

    def test_one_lsb_is_tolerated(self):
        print("wake: a code 1 LSB off counts as settled, 2 LSB off does not", flush=True)
        self.assertEqual(wake.wake_cycle([(0, 1, 11), (1, 1, 10)], {1: 10}), 0)
        self.assertEqual(wake.wake_cycle([(0, 1, 12), (1, 1, 10)], {1: 10}), 1)

    def test_level_on_a_transition(self):
        print("wake: a level that settles at 10 or 11 takes codes 10 and 11 as settled and 9 or 12 as not",
              flush=True)
        self.assertEqual(wake.wake_cycle([(0, 1, 11), (1, 1, 10)], {1: [10, 11]}), 0)
        self.assertEqual(wake.wake_cycle([(0, 1, 12), (1, 1, 10)], {1: [11, 10]}), 1)
        self.assertEqual(wake.wake_cycle([(0, 1, 9), (1, 1, 11)], {1: [10, 11]}), 1)
        with self.assertRaises(ValueError):
            wake.wake_cycle([(0, 1, 10), (1, 1, 10)], {1: [9, 11]})

    def test_bad_records_fail(self):
        print("wake: empty, unordered, unsettled and unknown-level records fail", flush=True)
        with self.assertRaises(ValueError):
            wake.wake_cycle([], {1: 10})
        with self.assertRaises(ValueError):
            wake.wake_cycle([(1, 1, 10), (0, 1, 10)], {1: 10})
        with self.assertRaises(ValueError):
            wake.wake_cycle([(0, 1, 10), (1, 1, 0)], {1: 10})
        with self.assertRaises(ValueError):
            wake.wake_cycle([(0, 3, 10)], {1: 10})


    def test_valid_rises_once(self):
        print("wake: valid is timed from its first high read, at either end of the record", flush=True)
        self.assertEqual(wake.valid_cycle([(3, 0.0), (4, 0.02), (5, 1.79), (6, 1.8)], 1.8), 5)
        self.assertEqual(wake.valid_cycle([(3, 1.8), (4, 1.8)], 1.8), 3)
        self.assertEqual(wake.valid_cycle([(3, 0.0), (4, 1.7)], 1.7), 4)

    def test_bad_valid_fails(self):
        print("wake: an unknown level, a valid that never rises or falls again, and bad records fail", flush=True)
        for samples in ([(0, 0.0), (1, 0.9), (2, 1.8)], [(0, 0.0), (1, 0.0)], [(0, 0.0), (1, 1.8), (2, 0.0)],
                        [], [(1, 0.0), (0, 1.8)]):
            with self.assertRaises(ValueError):
                wake.valid_cycle(samples, 1.8)


class Held(unittest.TestCase):

    def setUp(self):
        # a 1 GHz square wave from 0 to 1 V with 100 ps edges, rising at 0.45 ns
        self.time = np.arange(0, 4.001e-9, 10e-12)
        phase = np.mod(self.time - 0.4e-9, 1e-9)
        self.square = np.clip(phase / 100e-12, 0, 1) * (phase < 0.5e-9) + np.clip(
            1 - (phase - 0.5e-9) / 100e-12, 0, 1) * (phase >= 0.5e-9)

    def test_rising_crossings_only(self):
        print("held: rising crossings of a square wave, none of its falling ones", flush=True)
        edges = held.rising_crossings(self.time, self.square, 0.5)
        np.testing.assert_allclose(edges, [0.45e-9, 1.45e-9, 2.45e-9, 3.45e-9], atol=1e-13)

    def test_sample_between_points(self):
        print("held: a ramp of 2 V/ns read between its points", flush=True)
        ramp_wave = 2e9 * self.time
        np.testing.assert_allclose(held.sample(self.time, ramp_wave, [0.105e-9, 3.2e-9]), [0.21, 6.4])

    def test_kick_of_known_steps_in_both_orders(self):
        print("held: the largest kick is found whichever edge carries it, and its sign is dropped", flush=True)
        edges = np.array([1e-9, 2e-9])
        for first, second in ((1e-3, -3e-3), (-3e-3, 1e-3)):
            wave = first * (self.time >= edges[0]) + second * (self.time >= edges[1])
            self.assertAlmostEqual(held.largest_kick(self.time, wave, edges, 0.15e-9, 0.1e-9), 3e-3, places=9)

    def test_kick_window_sides(self):
        print("held: a step after the window's end or before its start is no kick", flush=True)
        wave = 1e-3 * (self.time >= 1.2e-9) + 2e-3 * (self.time >= 0.8e-9)
        self.assertAlmostEqual(held.largest_kick(self.time, wave, [1e-9], 0.15e-9, 0.1e-9), 0.0, places=12)
        self.assertAlmostEqual(held.largest_kick(self.time, wave, [1e-9], 0.25e-9, 0.25e-9), 3e-3, places=9)

    def test_kick_that_returns_inside_the_window(self):
        print("held: a 4 mV bump that settles back inside the window still counts", flush=True)
        bump = np.clip(1 - np.abs(self.time - 1.1e-9) / 50e-12, 0, None)
        wave = 4e-3 * bump + 1e-3 * (self.time >= 1.4e-9)
        self.assertAlmostEqual(held.largest_kick(self.time, wave, [1e-9], 0.15e-9, 0.3e-9), 4e-3, places=9)
        self.assertAlmostEqual(held.largest_kick(self.time, -wave, [1e-9], 0.15e-9, 0.3e-9), 4e-3, places=9)
        self.assertAlmostEqual(held.largest_kick(self.time, wave, [1e-9], 0.15e-9, 0.05e-9), 0.0, places=12)

    def test_bad_waveforms_fail(self):
        print("held: unordered, garbled, mismatched or too short waveforms and outside instants fail", flush=True)
        with self.assertRaises(ValueError):
            held.sample([0, 2e-9, 1e-9], [0, 1, 2], [0.5e-9])
        with self.assertRaises(ValueError):
            held.sample([0, 1e-9], [0, float("nan")], [0.5e-9])
        with self.assertRaises(ValueError):
            held.sample([0, 1e-9], [0, 1, 2], [0.5e-9])
        with self.assertRaises(ValueError):
            held.sample([0], [0], [0])
        with self.assertRaises(ValueError):
            held.sample(self.time, self.square, [5e-9])
        with self.assertRaises(ValueError):
            held.largest_kick(self.time, self.square, [0.1e-9], 0.15e-9, 0.1e-9)


class Records(unittest.TestCase):

    def test_cases_fail(self):
        print("records: short rows, garbled and non-numeric values and missing files fail", flush=True)
        for name in ("record_short_row.txt", "record_garbled.txt", "record_not_a_number.txt"):
            with self.assertRaises(ValueError):
                records.read_table(CASES / name, 3)
        with self.assertRaises(FileNotFoundError):
            records.read_table(CASES / "no_such_record.txt", 3)

    def test_bits_msb_first(self):
        print("records: bit voltages read most significant bit first", flush=True)
        codes = records.codes_from_bits([[1.8, 0, 0, 0, 0], [0, 0, 0, 0, 1.8], [1.8, 1.8, 1.8, 1.8, 1.8]], 0.9)
        self.assertEqual(codes.tolist(), [16, 1, 31])


if __name__ == "__main__":
    unittest.main(verbosity=2)

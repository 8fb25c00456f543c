"""Tests of the latch time constant measurement"""
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import latch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def exponential(tau, start=1e-9, first=0.1):
    """Return the crossing times of an exponential split at the measurement's levels."""
    return [start + tau * math.log(level / first) for level in latch.LEVELS_V]


class Tau(unittest.TestCase):

    def test_known_exponential(self):
        print("latch: 30 ps and 60 ps exponentials", flush=True)
        fit, steps = latch.tau(exponential(30e-12))
        self.assertAlmostEqual(fit, 30e-12, delta=1e-16)
        self.assertTrue(all(abs(step - 30e-12) < 1e-16 for step in steps))
        fit, _ = latch.tau(exponential(60e-12))
        self.assertAlmostEqual(fit, 60e-12, delta=1e-16)

    def test_straight_ramp_is_refused(self):
        # a split that grows linearly in time takes twice as long for each octave
        times = [1e-9 + level * 1e-10 for level in latch.LEVELS_V]
        fit, steps = latch.tau(times)
        self.assertIsNone(fit)
        self.assertLess(steps[0], steps[-1])

    def test_bent_curve_is_refused_in_both_orders(self):
        slow_first = exponential(30e-12)
        slow_first[1] += 10e-12
        fast_first = exponential(30e-12)
        fast_first[1] -= 10e-12
        self.assertIsNone(latch.tau(slow_first)[0])
        self.assertIsNone(latch.tau(fast_first)[0])

    def test_falling_split_is_refused(self):
        self.assertIsNone(latch.tau(list(reversed(exponential(30e-12))))[0])

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            latch.tau([1e-9, 2e-9])


class Log(unittest.TestCase):

    def test_times_read_in_level_order(self):
        text = "\n".join(f"split{name} = {time:.6e}" for name, time in
                         reversed(list(zip(("200", "400", "800"), exponential(25e-12)))))
        self.assertEqual(latch.split_times(text), [float(f"{t:.6e}") for t in exponential(25e-12)])

    def test_missing_and_garbled_logs_fail(self):
        print("latch: logs with a level missing or failed", flush=True)
        for case in ("slice_log_no_split800.txt", "slice_log_garbled.txt"):
            with self.subTest(case=case), self.assertRaises(ValueError):
                latch.split_times((CASES / case).read_text())


if __name__ == "__main__":
    unittest.main()

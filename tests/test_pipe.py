"""Tests of the ngspice pipe session"""
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402

DECK = """pipe session test
vin in 0 0
rin in out 1k
cout out 0 1p
.control
set num_threads=1
save v(out)
.endc
.end
"""


class PipeCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name})
        patch.start()
        self.addCleanup(patch.stop)
        self.folder = Path(folder.name)

    def step(self, pipe, level):
        pipe.command([f"alter vin dc = {level}", f"alter @vin[pwl] = [ 0 {level} 1e-9 {level} ]", "tran 10p 2n"])
        return macro.printed_measures(pipe.command(["meas tran settled find v(out) at=1.9e-9"]), ["settled"])["settled"]


class Session(PipeCase):

    def test_each_transient_runs_at_its_own_source(self):
        print("pipe: two transients after alter settle at their own levels", flush=True)
        with macro.Pipe("session", DECK) as pipe:
            first = self.step(pipe, 0.5)
            second = self.step(pipe, 1.25)
        self.assertAlmostEqual(first, 0.5, places=4)
        self.assertAlmostEqual(second, 1.25, places=4)

    def test_log_times_the_session_once(self):
        print("pipe: the session log holds one elapsed time, as a batch run's does", flush=True)
        with macro.Pipe("session", DECK) as pipe:
            self.step(pipe, 0.5)
            self.step(pipe, 1.0)
        log = (self.folder / "session" / "run.log").read_text()
        self.assertEqual(len(re.findall(r"^Total elapsed time", log, re.MULTILINE)), 1)
        self.assertTrue((self.folder / "session" / "run.sp").exists())


class Failures(PipeCase):

    def test_killed_ngspice_ends_the_wait(self):
        print("pipe: an ngspice that dies ends the wait with an error", flush=True)
        with self.assertRaisesRegex(RuntimeError, "ngspice"):
            with macro.Pipe("session", DECK) as pipe:
                pipe.process.kill()
                pipe.command(["tran 10p 2n"])

    def test_failed_measure_fails(self):
        print("pipe: a measure outside the run fails", flush=True)
        with self.assertRaisesRegex(RuntimeError, "measure"):
            with macro.Pipe("session", DECK) as pipe:
                pipe.command(["tran 10p 2n", "meas tran late find v(out) at=5e-9"])

    def test_unknown_device_fails(self):
        print("pipe: an alter of a missing source fails", flush=True)
        with self.assertRaisesRegex(RuntimeError, "Error"):
            with macro.Pipe("session", DECK) as pipe:
                pipe.command(["alter vnone dc = 1"])

    def test_broken_deck_fails(self):
        print("pipe: a deck whose include is missing fails before any command", flush=True)
        with self.assertRaises(RuntimeError):
            with macro.Pipe("session", DECK.replace(".control", ".include nofile.spice\n.control")):
                pass


class Parsing(unittest.TestCase):

    def test_missing_measure_fails(self):
        print("pipe: a measure that was not printed fails", flush=True)
        with self.assertRaisesRegex(RuntimeError, "second"):
            macro.printed_measures(["first = 1.0e+00"], ["first", "second"])

    def test_garbled_measure_fails(self):
        print("pipe: a measure that is not a number fails", flush=True)
        with self.assertRaisesRegex(RuntimeError, "not a number"):
            macro.printed_measures(["first = 1.0e+0x0"], ["first"])

    def test_measures_read_with_their_names(self):
        print("pipe: measures read by name, the rest of the line ignored", flush=True)
        found = macro.printed_measures(["ngspice 3 -> meas tran low min v(out)", "low = -2.5e-03 at= 1.0e-09",
                                        "High = 4.0e-01"], ["low", "high"])
        self.assertEqual(found, {"low": -2.5e-3, "high": 0.4})

    def test_batches_fit_the_pipe(self):
        print("pipe: control lines split into batches no longer than asked", flush=True)
        lines = [f"meas tran c{index} find v(out) at=1e-9" for index in range(100)]
        batches = list(macro.batches(lines, size=300))
        self.assertEqual(sum(batches, []), lines)
        self.assertTrue(all(sum(len(line) + 1 for line in batch) <= 300 for batch in batches))
        with self.assertRaises(ValueError):
            list(macro.batches(["x" * 400], size=300))


if __name__ == "__main__":
    unittest.main()

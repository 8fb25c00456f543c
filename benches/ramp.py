#!/usr/bin/env python3
"""Missing codes on a full-scale ramp of the whole macro"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
import model  # noqa: E402
from measure import ramp  # noqa: E402

WARM_UP = 3
SEGMENTS = 3
START_LSB, STOP_LSB, STEP_LSB = -16.5, 16.5, 0.25
MODEL_TRIM_CODE = 8


def pieces(levels):
    """Return the first index and the levels of each run of the ramp."""
    size = -(-len(levels) // SEGMENTS)
    return [(first, levels[first:first + size]) for first in range(0, len(levels), size)]


def segment(first, piece):
    """Return the output codes of one run of the ramp, after a short warm-up at its first level."""
    stimulus = [piece[0]] * WARM_UP + piece
    reads = range(WARM_UP, len(stimulus))
    measures = macro.transient(f"ramp{first:03d}", stimulus, reads=reads)
    return [code for code, _ in macro.codes(measures, reads)]


def main():
    levels = list(np.arange(START_LSB, STOP_LSB + STEP_LSB / 2, STEP_LSB))
    print(f"ramp: {len(levels)} levels from {START_LSB} to {STOP_LSB} LSB in {SEGMENTS} runs at {macro.corner()}",
          flush=True)

    # run the ramp in three pieces, each after a short warm-up at its first level, to keep each run within 10 minutes
    codes = []
    for first, piece in pieces(levels):
        codes += segment(first, piece)
    (macro.run_folder("ramp") / "ramp.txt").write_text(
        "".join(f"{level:.4f} {code}\n" for level, code in zip(levels, codes)))

    missing = ramp.missing_codes(levels, codes)
    found = ramp.transitions(levels, codes)
    print(f"ramp: missing {missing}, reversals {ramp.reversals(levels, codes)}", flush=True)
    print("ramp: transitions " + " ".join(
        f"T{k} {found[k]:+.2f}" if found[k] is not None else f"T{k} none" for k in (1, 8, 16, 24, 31)), flush=True)
    print(f"missing_codes = {len(missing)}")

    # run the model on the same levels and trim code (macro.transient's default), with parameters
    # from its own block runs at this corner
    print(f"ramp: model block runs at {macro.corner()}", flush=True)
    folder = model.run_folder("model")
    path = folder / "parameters.txt"
    model.write_parameters(model.block_runs(), path, macro.corner())
    modelled = model.Model(folder, path).levels(MODEL_TRIM_CODE, 1, 0.0, np.asarray(levels) * macro.LSB)
    (macro.run_folder("ramp") / "model.txt").write_text(
        "".join(f"{level:.4f} {code}\n" for level, code in zip(levels, modelled)))
    expected = ramp.transitions(levels, modelled)
    error, worst = ramp.largest_difference(expected, found)
    print(f"ramp: model T{worst} {expected[worst]:+.2f} LSB against {found[worst]:+.2f} LSB on transistors, "
          f"missing on the model {ramp.missing_codes(levels, modelled)}", flush=True)
    print(f"model_error_lsb = {error:.3f}")


if __name__ == "__main__":
    main()

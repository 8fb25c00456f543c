#!/usr/bin/env python3
"""Missing codes on a full-scale ramp of the whole macro"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import ramp  # noqa: E402

WARM_UP = 3
SEGMENTS = 3
START_LSB, STOP_LSB, STEP_LSB = -16.5, 16.5, 0.25


def main():
    levels = list(np.arange(START_LSB, STOP_LSB + STEP_LSB / 2, STEP_LSB))
    print(f"ramp: {len(levels)} levels from {START_LSB} to {STOP_LSB} LSB in {SEGMENTS} runs at {macro.corner()}",
          flush=True)

    # run the ramp in three pieces, each after a short warm-up at its first level, to keep each run within 10 minutes
    codes = []
    size = -(-len(levels) // SEGMENTS)
    for first in range(0, len(levels), size):
        piece = levels[first:first + size]
        stimulus = [piece[0]] * WARM_UP + piece
        reads = range(WARM_UP, len(stimulus))
        measures = macro.transient(f"ramp{first:03d}", stimulus, reads=reads)
        codes += [code for code, _ in macro.codes(measures, reads)]
    (macro.run_folder("ramp") / "ramp.txt").write_text(
        "".join(f"{level:.4f} {code}\n" for level, code in zip(levels, codes)))

    missing = ramp.missing_codes(levels, codes)
    found = ramp.transitions(levels, codes)
    print(f"ramp: missing {missing}, reversals {ramp.reversals(levels, codes)}", flush=True)
    print("ramp: transitions " + " ".join(
        f"T{k} {found[k]:+.2f}" if found[k] is not None else f"T{k} none" for k in (1, 8, 16, 24, 31)), flush=True)
    print(f"missing_codes = {len(missing)}")


if __name__ == "__main__":
    main()

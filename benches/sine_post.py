#!/usr/bin/env python3
"""SNDR from the sine bench's output codes"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import records, spectrum  # noqa: E402

WARM_UP = 4
SAMPLES = 64
SIGNAL_BIN = 31


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = records.read_table(folder / "codes.txt", 10)
    time = table[:, 0]

    # read each code in the middle of the cycle after it was registered
    reads = np.array([macro.edge(cycle) + macro.READ_DELAY for cycle in range(WARM_UP, WARM_UP + SAMPLES)])
    if reads[-1] > time[-1]:
        raise SystemExit(f"sine_post: the run ends at {time[-1]:.3g} s, before the last read at {reads[-1]:.3g} s")
    bits = np.column_stack([np.interp(reads, time, table[:, 2 * bit + 1]) for bit in range(5)])
    codes = records.codes_from_bits(bits, vdd / 2)
    print(f"sine_post: {codes.size} codes from {codes.min()} to {codes.max()}", flush=True)

    result = spectrum.analyse(codes, SIGNAL_BIN, length=SAMPLES)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_codes_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

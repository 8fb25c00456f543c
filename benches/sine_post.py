#!/usr/bin/env python3
"""SNDR of the codes that the sine deck wrote"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import held, records, spectrum  # noqa: E402

WARM_UP = 4
SAMPLES = 64
SIGNAL_BIN = 31


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = records.read_table(folder / "codes.txt", 10)
    time = table[:, 0]

    # read each sample's code after the rising edge that registers it
    reads = np.array([macro.edge(cycle) + macro.READ_DELAY for cycle in range(WARM_UP, WARM_UP + SAMPLES)])
    bits = np.column_stack([held.sample(time, table[:, 2 * bit + 1], reads) for bit in range(5)])
    codes = records.codes_from_bits(bits, macro.vdd() / 2)
    print(f"sine: {SAMPLES} codes from {codes.min()} to {codes.max()}", flush=True)
    result = spectrum.analyse(codes, SIGNAL_BIN, length=SAMPLES)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_codes_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

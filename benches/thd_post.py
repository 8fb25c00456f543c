#!/usr/bin/env python3
"""Held-sample THD from the thd bench's waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import records, spectrum  # noqa: E402

WARM_UP = 8
SAMPLES = 128
SIGNAL_BIN = 61


def rising_crossings(time, wave, level):
    """Return the interpolated times at which wave rises through level."""
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = records.read_table(folder / "held.txt", 4)
    time, held, lat = table[:, 0], table[:, 1], table[:, 3]

    # sample the held difference at each rising edge of lat
    edges = rising_crossings(time, lat, vdd / 2)
    print(f"thd_post: {edges.size} lat edges, using {SAMPLES} after {WARM_UP}", flush=True)
    if edges.size < WARM_UP + SAMPLES:
        raise SystemExit(f"thd_post: only {edges.size} lat edges, {WARM_UP + SAMPLES} needed")
    samples = np.interp(edges[WARM_UP:WARM_UP + SAMPLES], time, held)

    result = spectrum.analyse(samples, SIGNAL_BIN, length=SAMPLES)
    print(f"held_amplitude_mv = {1e3 * (samples.max() - samples.min()) / 2:.3f}")
    print(f"held_sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

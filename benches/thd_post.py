#!/usr/bin/env python3
"""Held-sample THD, kick and late THD from the thd deck's two transients"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import held, records, spectrum  # noqa: E402

# the deck's record: bin 19 of 40 samples, two transients of 3 warm-up cycles and 20 samples
WARM_UP = 3
SAMPLES = 40
SIGNAL_BIN = 19
TRANSIENTS = 2
KICK_BEFORE = 0.15e-9
KICK_AFTER = 0.3e-9
LATE = 0.1e-9


def lat_edges(time, lat, count):
    """Return the rising lat edge of each recorded cycle, one within half a period after its clock edge."""
    crossings = held.rising_crossings(time, lat, macro.vdd() / 2)
    edges = []
    for cycle in range(WARM_UP, WARM_UP + count):
        start = macro.edge(cycle)
        inside = crossings[(crossings > start) & (crossings < start + macro.PERIOD / 2)]
        if inside.size != 1:
            raise SystemExit(f"thd: {inside.size} lat edges after the clock edge of cycle {cycle}, one expected")
        edges.append(inside[0])
    return np.array(edges)


def read(path, count):
    """Return the held difference at and after each lat edge, and the largest differential and common-mode kicks."""
    table = records.read_table(path, 6)
    time, positive, negative, lat = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    difference, common = positive - negative, (positive + negative) / 2
    edges = lat_edges(time, lat, count)
    return (held.sample(time, difference, edges), held.sample(time, difference, edges + LATE),
            held.largest_kick(time, difference, edges, KICK_BEFORE, KICK_AFTER),
            held.largest_kick(time, common, edges, KICK_BEFORE, KICK_AFTER))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    count = SAMPLES // TRANSIENTS
    parts = [read(folder / f"held{index}.txt", count) for index in range(TRANSIENTS)]
    samples = np.concatenate([part[0] for part in parts])
    late = np.concatenate([part[1] for part in parts])
    np.savetxt(folder / "samples.txt", np.column_stack([samples, late]), fmt="%.9e")
    print(f"thd: {samples.size} held samples of bin {SIGNAL_BIN} at {macro.corner()}", flush=True)

    result = spectrum.analyse(samples, SIGNAL_BIN, length=SAMPLES)
    late_result = spectrum.analyse(late, SIGNAL_BIN, length=SAMPLES)
    print(f"held_amplitude_mv = {1e3 * (samples.max() - samples.min()) / 2:.3f}")
    print(f"held_sndr_db = {result['sndr_db']:.3f}")
    print(f"kick_mv = {1e3 * max(part[2] for part in parts):.3f}")
    print(f"cm_kick_mv = {1e3 * max(part[3] for part in parts):.3f}")
    print(f"thd_late_dbc = {late_result['thd_dbc']:.3f}")
    print(f"thd_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

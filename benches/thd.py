#!/usr/bin/env python3
"""Held-sample THD of the switches under the array"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import held, records, spectrum  # noqa: E402

WARM_UP = 8
SAMPLES = 128
SIGNAL_BIN = 61
SEGMENTS = 3
AMPLITUDE = 0.175
KICK_BEFORE = 0.15e-9
LATE = 0.1e-9


def segment(first, count):
    """Return the held difference at and just after each lat edge, and the largest kick, of `count` samples."""
    inputs = macro.sine_inputs(AMPLITUDE, SIGNAL_BIN, SAMPLES, first)
    name = f"segment{first:03d}"
    cycles = WARM_UP + count + 1
    stop = macro.edge(cycles)
    deck = "natwakeflash held-sample THD\n" + macro.circuit(logic=False) + inputs + "vpd pd 0 0\n"
    deck += "\n".join([".control"] + macro.solver(logic=False) + [
        "save v(xcore.hp) v(xcore.hn) v(xcore.lat)", f"tran 100p {stop:.6g}",
        "wrdata held.txt v(xcore.hp)-v(xcore.hn) v(xcore.lat)", ".endc", ".end", ""])
    macro.run(name, deck)

    # read the held difference at each rising edge of lat and 0.1 ns after it
    table = records.read_table(macro.run_folder(name) / "held.txt", 4)
    time, difference, lat = table[:, 0], table[:, 1], table[:, 3]
    edges = held.rising_crossings(time, lat, macro.vdd() / 2)
    if edges.size < WARM_UP + count:
        raise SystemExit(f"thd: only {edges.size} lat edges in {name}, {WARM_UP + count} needed")
    edges = edges[WARM_UP:WARM_UP + count]
    return (held.sample(time, difference, edges), held.sample(time, difference, edges + LATE),
            held.largest_kick(time, difference, edges, KICK_BEFORE, LATE))


def main():
    print(f"thd: {SAMPLES} samples in {SEGMENTS} runs at {macro.corner()}", flush=True)
    # split the record into three runs to keep each within 10 minutes with extracted cells
    bounds = np.linspace(0, SAMPLES, SEGMENTS + 1).round().astype(int)
    parts = [segment(first, stop - first) for first, stop in zip(bounds[:-1], bounds[1:])]
    samples = np.concatenate([part[0] for part in parts])
    late = np.concatenate([part[1] for part in parts])
    result = spectrum.analyse(samples, SIGNAL_BIN, length=SAMPLES)
    late_result = spectrum.analyse(late, SIGNAL_BIN, length=SAMPLES)
    print(f"held_amplitude_mv = {1e3 * (samples.max() - samples.min()) / 2:.3f}")
    print(f"held_sndr_db = {result['sndr_db']:.3f}")
    print(f"kick_mv = {1e3 * max(part[2] for part in parts):.3f}")
    print(f"thd_late_dbc = {late_result['thd_dbc']:.3f}")
    print(f"thd_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

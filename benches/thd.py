#!/usr/bin/env python3
"""Held-sample THD of the switches under the array"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import records, spectrum  # noqa: E402

WARM_UP = 8
SAMPLES = 128
SIGNAL_BIN = 61
SEGMENTS = 2
AMPLITUDE = 0.175


def rising_crossings(time, wave, level):
    """Return the interpolated times at which wave rises through level."""
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def segment(first, count):
    """Return `count` held samples from sample `first` of the record, after their own warm-up."""
    # shift the sine so that this run's first recorded sample is sample `first` of the record
    frequency = SIGNAL_BIN / SAMPLES / macro.PERIOD
    phase = (360.0 * SIGNAL_BIN * first / SAMPLES) % 360.0
    inputs = (f"vinp inp_source 0 sin(1.0 {AMPLITUDE} {frequency:.9g} 0 0 {phase:.6g})\n"
              f"vinn inn_source 0 sin(1.0 {-AMPLITUDE} {frequency:.9g} 0 0 {phase:.6g})\n")
    name = f"segment{first:03d}"
    cycles = WARM_UP + count + 1
    stop = macro.edge(cycles)
    deck = "natwakeflash held-sample THD\n" + macro.circuit(logic=False) + inputs + "vpd pd 0 0\n"
    deck += "\n".join([".control", "set num_threads=1", "option klu",
                       "save v(xcore.hp) v(xcore.hn) v(xcore.lat)", f"tran 100p {stop:.6g}",
                       "wrdata held.txt v(xcore.hp)-v(xcore.hn) v(xcore.lat)", ".endc", ".end", ""])
    macro.run(name, deck)

    # sample the held difference at each rising edge of lat
    table = records.read_table(macro.run_folder(name) / "held.txt", 4)
    time, held, lat = table[:, 0], table[:, 1], table[:, 3]
    edges = rising_crossings(time, lat, macro.vdd() / 2)
    if edges.size < WARM_UP + count:
        raise SystemExit(f"thd: only {edges.size} lat edges in {name}, {WARM_UP + count} needed")
    return np.interp(edges[WARM_UP:WARM_UP + count], time, held)


def main():
    print(f"thd: {SAMPLES} samples in {SEGMENTS} runs at {macro.corner()}", flush=True)
    per_run = SAMPLES // SEGMENTS
    samples = np.concatenate([segment(first, per_run) for first in range(0, SAMPLES, per_run)])
    result = spectrum.analyse(samples, SIGNAL_BIN, length=SAMPLES)
    print(f"held_amplitude_mv = {1e3 * (samples.max() - samples.min()) / 2:.3f}")
    print(f"held_sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Held-sample THD of the switches under the array"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import held, records, spectrum  # noqa: E402

# 40 samples of bin 19, exactly 95.0 MHz, whose harmonics 2 to 7 land in distinct bins
WARM_UP = 3
SAMPLES = 40
SIGNAL_BIN = 19
TRANSIENTS = 2
AMPLITUDE = 0.175
KICK_BEFORE = 0.15e-9
KICK_AFTER = 0.3e-9
LATE = 0.1e-9
TAIL = 1.5e-9

# The held samples need a tighter tolerance than the other benches: at the default reltol the
# aperture moved by 12 ps and the held samples by up to 5 mV against reltol = 1e-4.
RELTOL = 2e-4


def transient(index, first, count):
    """Return the control lines of one transient, which records samples first to first + count - 1."""
    frequency = SIGNAL_BIN / SAMPLES / macro.PERIOD
    phase = (360.0 * SIGNAL_BIN * first / SAMPLES) % 360.0
    stop = macro.edge(WARM_UP + count - 1) + TAIL
    lines = []
    for name, amplitude in (("vinp", AMPLITUDE), ("vinn", -AMPLITUDE)):
        lines.append(f"alter @{name}[sin] = [ {macro.COMMON_MODE} {amplitude:.9g} {frequency:.9g} 0 0 {phase:.6g} ]")
    lines += [f"tran 100p {stop:.6g}", f"wrdata held{index}.txt v(xcore.hp) v(xcore.hn) v(xcore.lat)"]
    return lines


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


def read(folder, index, count):
    """Return the held difference at and after each lat edge, and the largest differential and common-mode kicks."""
    table = records.read_table(folder / f"held{index}.txt", 6)
    time, positive, negative, lat = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    difference, common = positive - negative, (positive + negative) / 2
    edges = lat_edges(time, lat, count)
    return (held.sample(time, difference, edges), held.sample(time, difference, edges + LATE),
            held.largest_kick(time, difference, edges, KICK_BEFORE, KICK_AFTER),
            held.largest_kick(time, common, edges, KICK_BEFORE, KICK_AFTER))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, default=RELTOL, help="relative tolerance at the ci settings")
    args = parser.parse_args()
    options = [f"option reltol={args.reltol:g}"]
    print(f"thd: {SAMPLES} samples of bin {SIGNAL_BIN} in {TRANSIENTS} transients of one session at "
          f"{macro.corner()}, settings {macro.settings()}", flush=True)

    # split the record between transients, each after its own warm-up
    bounds = np.linspace(0, SAMPLES, TRANSIENTS + 1).round().astype(int)
    counts = np.diff(bounds)
    deck = "natwakeflash held-sample THD\n" + macro.circuit(logic=False)
    deck += macro.sine_inputs(AMPLITUDE, SIGNAL_BIN, SAMPLES, 0) + "vpd pd 0 0\n"
    control = macro.solver(logic=False, options=options) + ["save v(xcore.hp) v(xcore.hn) v(xcore.lat)"]
    transients = [transient(index, first, count) for index, (first, count) in enumerate(zip(bounds[:-1], counts))]
    transients[0] = control + transients[0]
    macro.session("held", deck, transients)

    folder = macro.run_folder("held")
    parts = [read(folder, index, count) for index, count in enumerate(counts)]
    samples = np.concatenate([part[0] for part in parts])
    late = np.concatenate([part[1] for part in parts])
    np.savetxt(folder / "samples.txt", np.column_stack([samples, late]), fmt="%.9e")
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

#!/usr/bin/env python3
"""Sizing tables from ngspice"""
import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "tables"
LENGTHS = (0.15, 0.25, 0.5, 1.0)
WIDTH = 2.0
FANOUTS = (1, 2, 4, 8)
DEVICES = ("nfet_01v8", "pfet_01v8")


def mos(name, drain, gate, source, bulk, device, width, length):
    """Return one kit MOS line with its junction areas."""
    diffusion = 0.29
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width} l={length} as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}\n")


def sweep_deck(corner, device, length):
    """Return a deck that sweeps Vgs at Vds = vdd/2 for one device and length."""
    vdd = kit.corners()[corner]["vdd"]
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    sign = 1 if device.startswith("n") else -1
    deck = kit.header(corner)
    deck += f"vd d 0 {sign * vdd / 2}\nvg g 0 0\n"
    deck += mos("m1", "d", "g", "0", "0", device, WIDTH, length)
    deck += ".control\nset num_threads=1\n"
    deck += f"save {inner}[gm] {inner}[id] {inner}[cgg]\n"
    deck += f"dc vg {sign * 0.1} {sign * vdd} {sign * 0.01}\n"
    deck += f"wrdata sweep.txt {inner}[gm] {inner}[id] {inner}[cgg]\n.endc\n.end\n"
    return deck


def inverter_deck(corner, fanout):
    """Return a deck that times a unit inverter driving `fanout` copies of itself."""
    vdd = kit.corners()[corner]["vdd"]
    deck = kit.header(corner)
    deck += f"vdd vdd 0 {vdd}\nvin in 0 pulse(0 {vdd} 0.2n 40p 40p 1n 2n)\n"
    deck += mos("pre_n", "a", "in", "0", "0", "nfet_01v8", 1.0, 0.15)
    deck += mos("pre_p", "a", "in", "vdd", "vdd", "pfet_01v8", 2.0, 0.15)
    deck += mos("dut_n", "y", "a", "0", "0", "nfet_01v8", 1.0, 0.15)
    deck += mos("dut_p", "y", "a", "vdd", "vdd", "pfet_01v8", 2.0, 0.15)
    for index in range(fanout):
        deck += mos(f"load{index}_n", f"z{index}", "y", "0", "0", "nfet_01v8", 1.0, 0.15)
        deck += mos(f"load{index}_p", f"z{index}", "y", "vdd", "vdd", "pfet_01v8", 2.0, 0.15)
    half = vdd / 2
    deck += ".control\nset num_threads=1\ntran 1p 2.2n\n"
    deck += f"meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1\n"
    deck += f"meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1\n"
    deck += "echo \"tphl = $&tphl\"\necho \"tplh = $&tplh\"\n.endc\n.end\n"
    return deck


def make_sweep(job):
    """Run one sweep and write its table."""
    corner, device, length = job
    folder = OUT / "runs" / f"{corner}_{device}_{length}"
    kit.run(sweep_deck(corner, device, length), folder)
    data = np.loadtxt(folder / "sweep.txt")
    rows = []
    for values in data:
        vgs, gm, current, cgg = values[0], abs(values[1]), abs(values[3]), abs(values[5])
        if current <= 0 or cgg <= 0:
            continue
        rows.append((length, abs(vgs), gm / current, current / WIDTH, cgg / WIDTH,
                     gm / (2 * math.pi * cgg)))
    return corner, device, rows


def make_inverter(job):
    """Run one inverter timing and return its delays."""
    corner, fanout = job
    figures = kit.run(inverter_deck(corner, fanout), OUT / "runs" / f"{corner}_inv_fo{fanout}")
    if "tphl" not in figures or "tplh" not in figures:
        raise RuntimeError(f"inverter timing missing at {corner}, fanout {fanout}")
    return corner, fanout, figures["tphl"], figures["tplh"]


def build(jobs):
    """Make every table with one ngspice run per worker."""
    names = list(kit.corners())
    sweeps = [(corner, device, length) for corner in names for device in DEVICES for length in LENGTHS]
    inverters = [(corner, fanout) for corner in names for fanout in FANOUTS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        sweep_rows = list(pool.map(make_sweep, sweeps))
        inverter_rows = list(pool.map(make_inverter, inverters))

    # write per-corner tables
    for corner in names:
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        for device in DEVICES:
            with open(folder / f"{device}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs_v", "gm_id", "id_w_a_per_um", "cgg_w_f_per_um", "ft_hz"])
                for row_corner, row_device, rows in sweep_rows:
                    if row_corner == corner and row_device == device:
                        writer.writerows(rows)
        with open(folder / "inverter.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["fanout", "tphl_s", "tplh_s"])
            for row_corner, fanout, fall, rise in inverter_rows:
                if row_corner == corner:
                    writer.writerow([fanout, fall, rise])
        print(f"tables: {corner} written", flush=True)


def load(corner, device, length):
    """Return the table of one device at one length as a dict of arrays, sorted by gm/ID."""
    path = OUT / corner / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if abs(float(row["l_um"]) - length) < 1e-9]
    if not rows:
        raise ValueError(f"no rows for {device} at L = {length} um in {path}")
    columns = {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}

    # keep the side above the gm/ID peak, where gm/ID falls monotonically with Vgs
    peak = columns["vgs_v"][np.argmax(columns["gm_id"])]
    columns = {key: value[columns["vgs_v"] >= peak] for key, value in columns.items()}
    order = np.argsort(columns["gm_id"])
    return {key: value[order] for key, value in columns.items()}


def lookup(corner, device, length, gm_id, column):
    """Interpolate one column of a table at a given gm/ID."""
    table = load(corner, device, length)
    if not table["gm_id"][0] <= gm_id <= table["gm_id"][-1]:
        raise ValueError(f"gm/ID {gm_id} is outside the table of {device} at {corner}")
    return float(np.interp(gm_id, table["gm_id"], table[column]))


def inverter(corner):
    """Return the unit inverter's mean delay in seconds against fanout."""
    path = OUT / corner / "inverter.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    with open(path) as handle:
        return {int(row["fanout"]): (float(row["tphl_s"]) + float(row["tplh_s"])) / 2
                for row in csv.DictReader(handle)}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    build(parser.parse_args().jobs)

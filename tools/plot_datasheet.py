#!/usr/bin/env python3
"""Datasheet plots from one sign-off run"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import density, ramp, records, spectrum  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m20C_1v70", "ss_85C_1v70", "ff_85C_1v90")
SINE_BIN, SINE_LENGTH = 2039, 4096


def one(spec, pattern):
    """Return the single file under spec that matches pattern, or stop."""
    found = sorted(spec.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plot_datasheet: {len(found)} files match {spec}/{pattern}, expected one")
    return found[0]


def save(figure, path, source):
    """Write a small PNG that names its generator and the run it came from."""
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "tools/plot_datasheet.py", "Source": str(source)})
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}", flush=True)


def codes_of(path):
    """Return the codes of a one-column record."""
    table = records.read_table(path, 1)
    return table[:, 0].astype(int)


def plot_spectrum(spec, corner, out):
    path = one(spec, f"model/{corner}/icarus/sine_worst.txt")
    codes = codes_of(path)
    power = spectrum.power_spectrum(codes, SINE_LENGTH)
    result = spectrum.analyse(codes, SINE_BIN, length=SINE_LENGTH)
    full_scale = power[SINE_BIN]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    frequency = np.arange(power.size) / SINE_LENGTH * 200
    axis.plot(frequency, 10 * np.log10(np.maximum(power / full_scale, 1e-12)) - 0.5, linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-110, 5)
    axis.set_title(f"Model at {corner}, {2039 / 4096 * 200:.2f} MHz, SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out, path)


def plot_linearity(spec, corner, out):
    path = one(spec, f"model/{corner}/icarus/density.txt")
    found = density.linearity(codes_of(path))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.step(np.arange(1, 31), found["dnl"], where="mid")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, 32), found["inl"], marker=".")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model at {corner}, code density of an overdriven sine", fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, out, path)


def plot_transitions(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        transistors = records.read_table(one(spec, f"ramp/{corner}/ramp/ramp.txt"), 2)
        model = records.read_table(one(spec, f"ramp/{corner}/ramp/model.txt"), 2)
        found = ramp.transitions(transistors[:, 0], transistors[:, 1].astype(int))
        expected = ramp.transitions(model[:, 0], model[:, 1].astype(int))
        ranks = [k for k in range(1, 32) if found[k] is not None and expected[k] is not None]
        axis.plot(ranks, [expected[k] - found[k] for k in ranks], marker=".", label=corner)
    axis.set_xlabel("transition k")
    axis.set_ylabel("model - transistors (LSB)")
    axis.set_title("Code transitions on the 0.25 LSB ramp at trim code 8", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out, spec / "ramp")


def plot_wake(spec, out, extra=()):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    folders = {corner: spec for corner in CORNERS}
    folders.update({corner: Path(folder) for corner, folder in extra})
    for corner in CORNERS:
        table = records.read_table(one(folders[corner], f"wake/{corner}/wake/codes.txt"), 4)
        axis.plot(table[:, 0], table[:, 2] - table[:, 3], marker=".", label=corner)
    axis.axhspan(-1, 1, color="0.85")
    axis.set_xlabel("time after pd falls (ns)")
    axis.set_ylabel("code - settled code")
    axis.set_title("Wake-up, input at +13.5, +8.5, +0.5, -8.5 and -13.5 LSB in turn", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out, spec / "wake")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a sign-off run's spec folder, such as build/signoff/natwakeflash/spec")
    parser.add_argument("--worst", default="ss_m20C_1v70", help="corner of the model's spectrum and linearity")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--wake-from", nargs=2, action="append", default=[], metavar=("CORNER", "SPEC"),
                        help="take one corner's wake-up from another run's spec folder")
    args = parser.parse_args()

    # draw each plot from the run's own records
    plot_spectrum(args.spec, args.worst, args.out / "model_spectrum.png")
    plot_linearity(args.spec, args.worst, args.out / "model_linearity.png")
    plot_transitions(args.spec, args.out / "model_transitions.png")
    plot_wake(args.spec, args.out / "wake_codes.png", args.wake_from)


if __name__ == "__main__":
    main()

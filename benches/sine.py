#!/usr/bin/env python3
"""SNDR and power near Nyquist, whole circuit with the logic as kit cells"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import spectrum  # noqa: E402

# 64 codes of bin 31 at 0.5 dB below full scale, each run after 4 warm-up cycles
WARM_UP = 4
SAMPLES = 64
SIGNAL_BIN = 31
AMPLITUDE = 0.175 * 10 ** (-0.5 / 20)

# Six runs of 10 or 11 codes keep each run within 10 minutes on a loaded machine with the logic
# as about 2200 kit transistors, which cost about 29 s a cycle at tt_27C_1v80 with other runs
# sharing the cores, against 11 s with its RTL.
SEGMENTS = 6

# supply and reference power, 1 V per W, from every supply of the macro
POWER = "bpower power 0 v=-v(vdda)*(i(vdda)+i(vddd)+i(vrefp))\n"


def segment(first, count, gates):
    """Return the codes of record samples first to first + count - 1 and the power over them in W."""
    inputs = macro.sine_inputs(AMPLITUDE, SIGNAL_BIN, SAMPLES, first)
    reads = range(WARM_UP, WARM_UP + count)
    start, stop = macro.edge(WARM_UP), macro.edge(WARM_UP + count)
    measure = [f"meas tran power_w avg v(power) from={start:.6g} to={stop:.6g}"]
    measures = macro.transient(f"segment{first:02d}", [0.0] * (WARM_UP + count), reads=reads, inputs=inputs,
                               extra=POWER, save=("v(power)",), measure=measure, gates=gates)
    if "power_w" not in measures:
        raise SystemExit(f"sine: segment {first} printed no power")
    return [code for code, _ in macro.codes(measures, reads)], measures["power_w"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", action="store_true", help="run the logic as its RTL instead, to compare")
    args = parser.parse_args()
    gates = not args.rtl
    logic = "kit cells" if gates else "RTL"
    print(f"sine: {SAMPLES} codes in {SEGMENTS} runs at {macro.corner()}, logic as {logic}", flush=True)
    bounds = np.linspace(0, SAMPLES, SEGMENTS + 1).round().astype(int)
    parts = [segment(first, stop - first, gates) for first, stop in zip(bounds[:-1], bounds[1:])]
    codes = np.concatenate([part[0] for part in parts])
    counts = np.diff(bounds)
    power = sum(count * part[1] for count, part in zip(counts, parts)) / SAMPLES

    # keep the codes for the datasheet
    (macro.run_folder("record") / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    print(f"sine: {codes.size} codes from {codes.min()} to {codes.max()}", flush=True)
    result = spectrum.analyse(codes, SIGNAL_BIN, length=SAMPLES)
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_codes_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

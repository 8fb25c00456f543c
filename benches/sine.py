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

# 64 codes of bin 31 at 0.5 dB below full scale, each transient after 4 warm-up cycles
WARM_UP = 4
SAMPLES = 64
SIGNAL_BIN = 31
AMPLITUDE = 0.175 * 10 ** (-0.5 / 20)

# Four transients of 16 codes share one ngspice session, which parses and expands the circuit
# once. Each transient of 21 cycles took 383 to 433 s at tt_27C_1v80 on the fully loaded machine,
# within the 10-minute budget a run, and fewer transients would only drop a few warm-up cycles.
TRANSIENTS = 4

# supply and reference power, 1 V per W, from every supply of the macro
POWER = "bpower power 0 v=-v(vdda)*(i(vdda)+i(vddd)+i(vrefp))\n"


def transient_spans():
    """Return the first record sample and the number of codes of each transient."""
    bounds = np.linspace(0, SAMPLES, TRANSIENTS + 1).round().astype(int)
    return [(int(first), int(stop - first)) for first, stop in zip(bounds[:-1], bounds[1:])]


def options(first, count, gates):
    """Return the levels and macro.transient options that read record samples first to first + count - 1."""
    reads = range(WARM_UP, WARM_UP + count)
    start, stop = macro.edge(WARM_UP), macro.edge(WARM_UP + count)
    measure = [f"meas tran power_w avg v(power) from={start:.6g} to={stop:.6g}"]
    inputs = macro.sine_inputs(AMPLITUDE, SIGNAL_BIN, SAMPLES, first)
    return [0.0] * (WARM_UP + count), dict(reads=reads, inputs=inputs, extra=POWER, save=("v(power)",),
                                           measure=measure, gates=gates)


def session(spans):
    """Return the measures of every transient, run in one session with the sine's phase set by alter."""
    built = []
    for first, count in spans:
        levels, chosen = options(first, count, gates=True)
        built.append(macro.transient_deck(levels, **chosen))
    deck, setup, steps = built[0]
    transients = [setup + steps]
    for (first, _), (_, _, steps) in zip(spans[1:], built[1:]):
        transients.append(macro.sine_alter(AMPLITUDE, SIGNAL_BIN, SAMPLES, first) + steps)
    return macro.session("record", deck, transients)


def separate(spans, gates):
    """Return the measures of every transient, each run on its own."""
    found = []
    for first, count in spans:
        levels, chosen = options(first, count, gates)
        found.append(macro.transient(f"segment{first:02d}", levels, **chosen))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", action="store_true", help="run the logic as its RTL instead, to compare")
    args = parser.parse_args()
    gates = not args.rtl
    spans = transient_spans()

    # d_cosim loses its inputs in a second transient, so the RTL keeps one transient a run
    if gates:
        print(f"sine: {SAMPLES} codes in {TRANSIENTS} transients of one session at {macro.corner()}, "
              "logic as kit cells", flush=True)
        found = session(spans)
    else:
        print(f"sine: {SAMPLES} codes in {TRANSIENTS} runs at {macro.corner()}, logic as RTL", flush=True)
        found = separate(spans, gates)

    # join the codes and weight each transient's power by its codes
    codes, power = [], 0.0
    for (first, count), measures in zip(spans, found):
        if "power_w" not in measures:
            raise SystemExit(f"sine: the transient from sample {first} printed no power")
        reads = range(WARM_UP, WARM_UP + count)
        codes += [code for code, _ in macro.codes(measures, reads)]
        power += count * measures["power_w"]
        print(f"sine: samples {first} to {first + count - 1} at {1e3 * measures['power_w']:.4f} mW", flush=True)
    codes = np.array(codes)
    power /= SAMPLES

    # keep the codes for the datasheet
    (macro.run_folder("record") / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    print(f"sine: {codes.size} codes from {codes.min()} to {codes.max()}", flush=True)
    result = spectrum.analyse(codes, SIGNAL_BIN, length=SAMPLES)
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_codes_dbc = {result['thd_dbc']:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""SNDR and power of the whole macro near Nyquist"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import spectrum  # noqa: E402

WARM_UP = 4
SAMPLES = 64
SIGNAL_BIN = 31
SEGMENTS = 2
AMPLITUDE = 0.175 * 10 ** (-0.5 / 20)


def segment(first, count):
    """Return the codes of samples `first` to `first + count - 1` and the run's average power in W."""
    # shift the sine so that this run's first recorded sample is sample `first` of the record
    frequency = SIGNAL_BIN / SAMPLES / macro.PERIOD
    phase = (360.0 * SIGNAL_BIN * first / SAMPLES) % 360.0
    inputs = (f"vinp inp_source 0 sin(1.0 {AMPLITUDE:.6g} {frequency:.9g} 0 0 {phase:.6g})\n"
              f"vinn inn_source 0 sin(1.0 {-AMPLITUDE:.6g} {frequency:.9g} 0 0 {phase:.6g})\n")
    reads = range(WARM_UP, WARM_UP + count)
    start, stop = macro.edge(WARM_UP), macro.edge(WARM_UP + count)

    # average the supply and reference currents over the recorded cycles
    extra = "bpower power 0 v=-v(vdda)*(i(vdda)+i(vddd)+i(vrefp))\n"
    measure = [f"meas tran power_w avg v(power) from={start:.6g} to={stop:.6g}"]
    measures = macro.transient(f"segment{first:02d}", [], cycles=WARM_UP + count + 2, reads=reads,
                               inputs=inputs, extra=extra, save=("v(power)",), measure=measure)
    if "power_w" not in measures:
        raise SystemExit("sine: the power measure did not run")
    return [code for code, _ in macro.codes(measures, reads)], measures["power_w"]


def main():
    print(f"sine: {SAMPLES} codes in {SEGMENTS} runs at {macro.corner()}", flush=True)
    per_run = SAMPLES // SEGMENTS
    codes, powers = [], []
    for first in range(0, SAMPLES, per_run):
        found, power = segment(first, per_run)
        codes += found
        powers.append(power)
    codes = np.array(codes)
    print(f"sine: codes from {codes.min()} to {codes.max()}", flush=True)
    result = spectrum.analyse(codes, SIGNAL_BIN, length=SAMPLES)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_codes_dbc = {result['thd_dbc']:.3f}")
    print(f"power_mw = {1e3 * np.mean(powers):.3f}")


if __name__ == "__main__":
    main()

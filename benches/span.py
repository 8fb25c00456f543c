#!/usr/bin/env python3
"""Span trim at one corner, then the span error by bisection"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402
from measure import trim  # noqa: E402

WARM_UP = 3
RESOLUTION_LSB = 0.02
BRACKET_LSB = 0.5
runs = 0


def read(code, levels):
    """Return the output code at each input level, after a short warm-up at the first."""
    global runs
    runs += 1
    levels = [float(level) for level in levels]
    stimulus = [levels[0]] * WARM_UP + levels
    reads = range(WARM_UP, len(stimulus))
    measures = macro.transient(f"run{runs:02d}_code{code}", stimulus, trim_code=code, reads=reads)
    return [code_read for code_read, _ in macro.codes(measures, reads)]


def probe(code, first, last):
    """Return whether code 1 is reached at `first` and code 31 at `last`, each level held two samples."""
    codes = read(code, [first, first, last, last])
    return codes[1] >= 1, codes[3] >= 31


def bisect(code, first_guess, last_guess):
    """Return T1 and T31 in LSB to RESOLUTION_LSB, both bracketed around their guesses."""
    low = [first_guess - BRACKET_LSB, last_guess - BRACKET_LSB]
    high = [first_guess + BRACKET_LSB, last_guess + BRACKET_LSB]
    below = probe(code, low[0], low[1])
    above = probe(code, high[0], high[1])
    if below != (False, False) or above != (True, True):
        raise SystemExit(f"span: transitions outside the bracket, below {below}, above {above}")
    while max(high[0] - low[0], high[1] - low[1]) > RESOLUTION_LSB:
        middle = [(low[0] + high[0]) / 2, (low[1] + high[1]) / 2]
        reached = probe(code, *middle)
        for end in (0, 1):
            if reached[end]:
                high[end] = middle[end]
            else:
                low[end] = middle[end]
        print(f"span: T1 in [{low[0]:+.3f}, {high[0]:+.3f}], T31 in [{low[1]:+.3f}, {high[1]:+.3f}] LSB", flush=True)
    return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2


def main():
    print(f"span: trim at {macro.corner()}", flush=True)
    code, history = trim.trim(read, log=lambda line: print(line, flush=True))
    _, first_guess, last_guess = history[-1]
    first, last = bisect(code, first_guess, last_guess)
    print(f"trim_code = {code}")
    print(f"t1_lsb = {first:.3f}")
    print(f"t31_lsb = {last:.3f}")
    print(f"span_error_lsb = {last - first - 30:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Span trim at one corner, then the span error by bisection

The analog core runs without the logic here: the trim reads how many comparators decided 1 at
the logic's capture edge, which is the code for a thermometer without bubbles, and the logic has
no part in where the transitions lie. Leaving it out halves the run time.
"""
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
SPLITS = 8
runs = 0


def read(code, levels):
    """Return the output code at each input level, after a short warm-up at the first."""
    global runs
    runs += 1
    levels = [float(level) for level in levels]
    stimulus = [levels[0]] * WARM_UP + levels
    reads = range(WARM_UP, len(stimulus))
    measures = macro.transient(f"run{runs:02d}_code{code}", stimulus, trim_code=code, reads=reads, logic=False)
    return macro.thermometer_codes(measures, reads)


def probe(code, firsts, lasts):
    """Return, for each pair of levels, whether code 1 is reached at the first and code 31 at the last."""
    levels = []
    for first, last in zip(firsts, lasts):
        levels += [first, first, last, last]
    codes = read(code, levels)
    return [(codes[4 * index + 1] >= 1, codes[4 * index + 3] >= 31) for index in range(len(firsts))]


def bisect(code, first_guess, last_guess):
    """Return T1 and T31 in LSB to RESOLUTION_LSB, both bracketed around their guesses.

    Each run probes SPLITS - 1 levels inside each bracket, so it narrows both by SPLITS.
    """
    low = [first_guess - BRACKET_LSB, last_guess - BRACKET_LSB]
    high = [first_guess + BRACKET_LSB, last_guess + BRACKET_LSB]
    ends = probe(code, [low[0], high[0]], [low[1], high[1]])
    if ends[0] != (False, False) or ends[1] != (True, True):
        raise SystemExit(f"span: transitions outside the bracket, below {ends[0]}, above {ends[1]}")
    while max(high[0] - low[0], high[1] - low[1]) > RESOLUTION_LSB:
        inner = [[low[end] + (high[end] - low[end]) * step / SPLITS for step in range(1, SPLITS)] for end in (0, 1)]
        reached = probe(code, inner[0], inner[1])
        for end in (0, 1):
            above = [level for level, flags in zip(inner[end], reached) if flags[end]]
            below = [level for level, flags in zip(inner[end], reached) if not flags[end]]
            width = high[end] - low[end]
            high[end] = min(above) if above else high[end]
            low[end] = max(below) if below else low[end]
            if high[end] - low[end] > width / SPLITS + 1e-9:
                raise SystemExit(f"span: decisions are not monotonic around T{1 if end == 0 else 31}")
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

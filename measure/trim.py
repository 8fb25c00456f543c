"""Production span trim from two dithered DC levels"""
import math

import numpy as np

CODES = 16
WIDEST = CODES - 1
STEP_LSB = 0.5
LEVEL_LSB = 15.0
DITHER_LSB = 0.5
SAMPLES = 32
MAX_PASSES = 5


def dither(samples=SAMPLES, rms=DITHER_LSB, seed=1):
    """Return a repeatable Gaussian dither in LSB, one value at each quantile, in a seeded order."""
    quantiles = (np.arange(samples) + 0.5) / samples
    values = np.array([_inverse_normal(p) for p in quantiles]) * rms
    return np.random.default_rng(seed).permutation(values)


def _inverse_normal(probability):
    """Return the standard normal quantile, by bisection on erfc."""
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _expected_code(level, end, width, rms, top):
    """Return the mean code at a dithered level for transitions spaced `width` from the end one."""
    total = 0.0
    for k in range(1, 32):
        threshold = end + (k - 31) * width if top else end + (k - 1) * width
        total += 0.5 * math.erfc((threshold - level) / (rms * math.sqrt(2)))
    return total


def _solve(mean_code, level, width, rms, top):
    """Return the end transition that gives the measured mean code, by bisection."""
    low, high = level - 8.0, level + 8.0
    if not (_expected_code(level, high, width, rms, top) < mean_code < _expected_code(level, low, width, rms, top)):
        raise ValueError(f"mean code {mean_code:.3f} at {level:+.1f} LSB is out of the trim's reach")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _expected_code(level, middle, width, rms, top) > mean_code:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def locate(low_codes, high_codes, rms=DITHER_LSB, level=LEVEL_LSB):
    """Return T1 and T31 in LSB from the codes read at -level and +level."""
    means = []
    for codes in (low_codes, high_codes):
        values = np.asarray(codes, dtype=float)
        if values.ndim != 1 or values.size < SAMPLES:
            raise ValueError(f"each level needs at least {SAMPLES} codes")
        if not np.all(np.isfinite(values)) or values.min() < 0 or values.max() > 31:
            raise ValueError("a code is not from 0 to 31")
        means.append(values.mean())

    # refine the code width from the span itself
    width = 1.0
    for _ in range(6):
        first = _solve(means[0], -level, width, rms, top=False)
        last = _solve(means[1], level, width, rms, top=True)
        width = (last - first) / 30
    return first, last


def choose(code, span, step=STEP_LSB):
    """Return the code whose span is nearest 30 LSB, given the span measured at `code`."""
    return int(min(WIDEST, max(0, code + math.floor((30 - span) / step + 0.5))))


def trim(read, seed=1, step=STEP_LSB, start=WIDEST, log=print):
    """Run the production trim; read(code, levels) returns the output code at each input level in LSB.

    The trim starts at the widest span, where both levels lie inside the code range, and measures
    again at each chosen code until the choice stops changing. Steps that differ from `step` can
    make the choice swing between codes, so a code met twice ends the search at the measured code
    nearest 30 LSB.
    """
    offsets = dither(seed=seed)
    code = start
    history = []
    for _ in range(MAX_PASSES):
        codes = np.asarray(read(code, np.concatenate([-LEVEL_LSB + offsets, LEVEL_LSB + offsets])))
        if codes.shape != (2 * offsets.size,):
            raise ValueError(f"read returned {codes.size} codes for {2 * offsets.size} levels")
        first, last = locate(codes[:offsets.size], codes[offsets.size:])
        span = last - first
        chosen = choose(code, span, step)
        history.append((code, first, last))
        log(f"trim: code {code}, T1 {first:+.3f} LSB, T31 {last:+.3f} LSB, span error {span - 30:+.3f} LSB, next code {chosen}")
        if chosen == code:
            return code, history
        if chosen in [entry[0] for entry in history]:
            best = min(history, key=lambda entry: abs(entry[2] - entry[1] - 30))
            log(f"trim: code {chosen} was measured already, keeping code {best[0]}")
            return best[0], history
        code = chosen
    raise RuntimeError(f"the trim code did not settle in {MAX_PASSES} passes: {history}")

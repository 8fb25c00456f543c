"""Code transitions and missing codes from a slow ramp"""
import numpy as np

CODES = 32


def _pairs(levels, codes):
    """Return the ramp as float levels and integer codes, refusing a garbled record."""
    if levels is None or codes is None:
        raise ValueError("no ramp")
    levels = np.asarray(levels, dtype=float)
    raw = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != raw.shape or levels.size < 2:
        raise ValueError("the ramp needs equal numbers of levels and codes, two at least")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(raw))):
        raise ValueError("the ramp holds a value that is not a number")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the ramp levels must rise")
    if np.any(raw != np.round(raw)) or raw.min() < 0 or raw.max() >= CODES:
        raise ValueError("a code is not an integer from 0 to 31")
    return levels, raw.astype(int)


def missing_codes(levels, codes):
    """Return the codes from 0 to 31 never seen on the ramp."""
    _, codes = _pairs(levels, codes)
    return sorted(set(range(CODES)) - set(codes.tolist()))


def reversals(levels, codes):
    """Return how many times the code falls as the ramp rises."""
    _, codes = _pairs(levels, codes)
    return int(np.sum(np.diff(codes) < 0))


def transitions(levels, codes):
    """Return T1..T31: midway between the last level below code k and the first at or above it."""
    levels, codes = _pairs(levels, codes)
    found = {}
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size == 0 or above[0] == 0:
            found[k] = None
            continue
        first = above[0]
        found[k] = 0.5 * (levels[first - 1] + levels[first])
    return found


def largest_difference(first, second):
    """Return the largest |first[k] - second[k]| over the transitions both have, and its k."""
    if not first or not second:
        raise ValueError("no transitions to compare")
    shared = [k for k in first if k in second and first[k] is not None and second[k] is not None]
    if not shared:
        raise ValueError("the two sets share no transition")
    worst = max(shared, key=lambda k: abs(first[k] - second[k]))
    return abs(first[worst] - second[worst]), worst

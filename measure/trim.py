"""Production span trim from two dithered DC levels"""
import math

import numpy as np

CODES = 16
WIDEST = CODES - 1
STEP_LSB = 0.5
LEVEL_LSB = 15.0
DITHER_LSB = 0.5
SAMPLES = 32
MAX_PASSES = 6
MAX_SHIFT_LSB = 4
MIN_INSIDE = 4
NEAR_LSB = 0.5
CLOSE_LSB = 2.0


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


def locate(low_codes, high_codes, rms=DITHER_LSB, level=LEVEL_LSB, high_level=None):
    """Return T1 and T31 in LSB from the codes read at -level and at high_level (default +level)."""
    levels = (-level, level if high_level is None else high_level)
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
        first = _solve(means[0], levels[0], width, rms, top=False)
        last = _solve(means[1], levels[1], width, rms, top=True)
        width = (last - first) / 30
    return first, last


def choose(code, span, step=STEP_LSB):
    """Return the code whose span is nearest 30 LSB, given the span measured at `code`."""
    return int(min(WIDEST, max(0, code + math.floor((30 - span) / step + 0.5))))


def _inside(codes, end):
    """Return whether enough codes at a level differ from the end code to place its transition."""
    return int(np.sum(np.asarray(codes) != end)) >= MIN_INSIDE


def measure(read, code, offsets, log=print):
    """Return T1 and T31 at one code, reading a level again nearer its transition where needed.

    The mean code at a level places its end transition well only when that transition lies
    within about half an LSB of the level, because further away the neighbouring transitions and
    their own offsets share the mean. A level whose codes almost all sit on the end code steps
    1 LSB inward. Once the span is within CLOSE_LSB of 30 LSB, a level further than NEAR_LSB from
    its transition is read once more on it, to the nearest half LSB.
    """
    codes = np.asarray(read(code, np.concatenate([-LEVEL_LSB + offsets, LEVEL_LSB + offsets])))
    if codes.shape != (2 * offsets.size,):
        raise ValueError(f"read returned {codes.size} codes for {2 * offsets.size} levels")
    levels = [-LEVEL_LSB, LEVEL_LSB]
    readings = [codes[:offsets.size], codes[offsets.size:]]

    def again(side, level):
        if abs(level - (LEVEL_LSB if side else -LEVEL_LSB)) > MAX_SHIFT_LSB:
            raise ValueError(f"code {code}: an end transition lies over {MAX_SHIFT_LSB} LSB from its level")
        levels[side] = level
        log(f"trim: code {code}, reading {'T31' if side else 'T1'} again at {level:+.1f} LSB")
        readings[side] = np.asarray(read(code, level + offsets))
        if readings[side].shape != offsets.shape:
            raise ValueError(f"read returned {readings[side].size} codes for {offsets.size} levels")

    # step a level inward while it sits on its end code
    for side, end, inward in ((0, 0, 1.0), (1, 31, -1.0)):
        while not _inside(readings[side], end):
            again(side, levels[side] + inward)
    first, last = locate(readings[0], readings[1], level=-levels[0], high_level=levels[1])

    # read a far level once more on its transition near the final span
    if abs(last - first - 30) <= CLOSE_LSB:
        moved = False
        for side, found in ((0, first), (1, last)):
            if abs(found - levels[side]) > NEAR_LSB:
                again(side, round(2 * found) / 2)
                moved = True
        if moved:
            for side, end, inward in ((0, 0, 0.5), (1, 31, -0.5)):
                while not _inside(readings[side], end):
                    again(side, levels[side] + inward)
            first, last = locate(readings[0], readings[1], level=-levels[0], high_level=levels[1])
    return first, last


def _slope(history, step):
    """Return the span change per code from the two measured codes nearest 30 LSB, or the nominal step."""
    measured = {}
    for code, first, last in history:
        measured[code] = last - first
    if len(measured) < 2:
        return step
    nearest = sorted(measured, key=lambda code: abs(measured[code] - 30))[:2]
    slope = (measured[nearest[0]] - measured[nearest[1]]) / (nearest[0] - nearest[1])

    # a slope far from the design step is measurement noise over a short distance
    if not 0.5 * step <= slope <= 2 * step:
        return step
    return slope


def trim(read, seed=1, step=STEP_LSB, start=WIDEST, log=print):
    """Run the production trim; read(code, levels) returns the output code at each input level in LSB.

    The trim starts at the widest span by default, where both levels lie inside the code range,
    and measures again at each chosen code. A caller that knows the ladder's taps at its corner
    can start at the code they predict instead, because a level outside the code range there
    steps inward. After two codes the step per code is taken from the measurements
    themselves, because the steps of a real ladder differ from the design step. The trim ends
    when the choice falls on a code measured already, at the measured code nearest 30 LSB.
    """
    offsets = dither(seed=seed)
    code = start
    history = []
    for _ in range(MAX_PASSES):
        first, last = measure(read, code, offsets, log)
        history.append((code, first, last))
        best = min(history, key=lambda entry: abs(entry[2] - entry[1] - 30))
        chosen = choose(best[0], best[2] - best[1], _slope(history, step))
        log(f"trim: code {code}, T1 {first:+.3f} LSB, T31 {last:+.3f} LSB, "
            f"span error {last - first - 30:+.3f} LSB, next code {chosen}")
        if chosen in [entry[0] for entry in history]:
            if chosen != best[0]:
                log(f"trim: code {chosen} was measured already, keeping code {best[0]}")
            return best[0], history
        code = chosen
    raise RuntimeError(f"the trim code did not settle in {MAX_PASSES} passes: {history}")

"""Latch regeneration time constant"""
import math
import re

LEVELS_V = (0.2, 0.4, 0.8)
LINEAR_SPREAD = 0.15
FIGURE = re.compile(r"^\s*(split\d+)\s*=\s*(\S+)")


def split_times(log_text):
    """Return the times at which the latch split crossed each level, from a deck's log."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"latch: {match.group(1)} is not a number: {match.group(2)}") from None
    names = [f"split{round(level * 1000)}" for level in LEVELS_V]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"latch: the log has no {', '.join(missing)}")
    return [found[name] for name in names]


def tau(times, levels=LEVELS_V):
    """Return the least-squares tau of t against ln(split), and each interval's own tau.

    The fit stands only where ln(split) is straight: every interval's tau must lie within
    LINEAR_SPREAD of the fit, or None is returned in its place.
    """
    if len(times) != len(levels) or len(times) < 3:
        raise ValueError("latch: one time for each of at least three levels")
    logs = [math.log(level) for level in levels]
    mean_log, mean_time = sum(logs) / len(logs), sum(times) / len(times)
    slope = sum((y - mean_log) * (t - mean_time) for y, t in zip(logs, times)) / sum((y - mean_log) ** 2 for y in logs)
    steps = [(times[i + 1] - times[i]) / (logs[i + 1] - logs[i]) for i in range(len(times) - 1)]
    if slope <= 0 or any(abs(step - slope) > LINEAR_SPREAD * slope for step in steps):
        return None, steps
    return slope, steps

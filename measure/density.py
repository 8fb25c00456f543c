"""Code density of a full-scale sine"""
import numpy as np

CODES = 32


def histogram(codes):
    """Return the count of each code, refusing a garbled record."""
    if codes is None:
        raise ValueError("no codes")
    raw = np.asarray(codes, dtype=float)
    if raw.ndim != 1 or raw.size == 0:
        raise ValueError("no codes")
    if not np.all(np.isfinite(raw)) or np.any(raw != np.round(raw)) or raw.min() < 0 or raw.max() >= CODES:
        raise ValueError("a code is not an integer from 0 to 31")
    return np.bincount(raw.astype(int), minlength=CODES)


def linearity(codes):
    """Return DNL and INL in LSB of codes 1 to 30 from a sine that clips both end codes."""
    counts = histogram(codes).astype(float)
    total = counts.sum()
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine must reach both end codes")

    # place the transitions by the arcsine distribution of a sine
    cumulative = np.cumsum(counts)[:-1] / total
    transitions = -np.cos(np.pi * cumulative)
    widths = np.diff(transitions)
    ideal = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = widths / ideal - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return {"dnl": dnl, "inl": inl, "transitions": transitions}

"""Held samples read from a waveform at the latch edges"""
import numpy as np


def _waveform(time, wave):
    """Return time and wave as float arrays, refusing a garbled or unordered waveform."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("a waveform needs equal time and value columns of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time runs backwards")
    return time, wave


def rising_crossings(time, wave, level):
    """Return the interpolated times at which wave rises through level."""
    time, wave = _waveform(time, wave)
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    """Return wave interpolated at each instant, refusing instants outside the waveform."""
    time, wave = _waveform(time, wave)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time, wave)


def largest_kick(time, wave, edges, before, after):
    """Return the largest |wave(t) - wave(edge - before)| for t from edge - before to edge + after."""
    time, wave = _waveform(time, wave)
    edges = np.asarray(edges, dtype=float)
    starts = sample(time, wave, edges - before)
    ends = sample(time, wave, edges + after)
    largest = 0.0
    for edge, start, end in zip(edges, starts, ends):
        inside = (time > edge - before) & (time < edge + after)
        values = np.append(wave[inside], end)
        largest = max(largest, float(np.max(np.abs(values - start))))
    return largest

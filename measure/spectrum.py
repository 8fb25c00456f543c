"""Coherent FFT figures of a sampled sine"""
import numpy as np


def _record(samples, length):
    """Return the samples as floats, refusing a short, garbled or empty record."""
    if samples is None:
        raise ValueError("no samples")
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError(f"a record needs at least 8 samples, got {values.size}")
    if length is not None and values.size != length:
        raise ValueError(f"the record holds {values.size} samples, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a number")
    return values


def folded_bin(bin_index, length):
    """Return the bin where a tone at bin_index lands after sampling."""
    folded = bin_index % length
    return length - folded if folded > length // 2 else folded


def power_spectrum(samples, length=None):
    """Return the one-sided power of each bin of a rectangular-window FFT."""
    values = _record(samples, length)
    size = values.size
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2 / size ** 2
    spectrum[1:(size + 1) // 2] *= 2
    return spectrum


def analyse(samples, signal_bin, length=None, harmonics=7):
    """Return SNDR and THD in dB of a coherently sampled sine at signal_bin."""
    spectrum = power_spectrum(samples, length)
    size = len(np.atleast_1d(samples))
    if not 0 < signal_bin < size / 2:
        raise ValueError(f"signal bin {signal_bin} is outside the first Nyquist zone of {size} samples")
    signal = spectrum[signal_bin]
    if signal <= 0:
        raise ValueError("the record holds no signal at its signal bin")

    # sum harmonics 2 to `harmonics`, folded into the first Nyquist zone
    harmonic_bins = set()
    for order in range(2, harmonics + 1):
        landing = folded_bin(order * signal_bin, size)
        if landing not in (0, signal_bin):
            harmonic_bins.add(landing)
    distortion = sum(spectrum[index] for index in harmonic_bins)
    rest = spectrum[1:].sum() - signal

    # largest spur anywhere but DC and the signal
    others = np.delete(spectrum[1:], signal_bin - 1)
    spur = others.max() if others.size else 0.0

    floor = np.finfo(float).tiny
    return {
        "sndr_db": 10 * np.log10(signal / max(rest, floor)),
        "thd_dbc": 10 * np.log10(max(distortion, floor) / signal),
        "sfdr_db": 10 * np.log10(signal / max(spur, floor)),
        "signal_bin": signal_bin,
        "harmonic_bins": sorted(harmonic_bins),
    }

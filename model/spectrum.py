"""SNDR and SFDR of a coherent record, with no window."""

import numpy as np
import scipy.fft


class SpectrumError(ValueError):
    pass


def power(record):
    """Power of each bin from DC to Nyquist, one-sided, so that the bins add up to the mean square."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4 or not np.all(np.isfinite(record)):
        raise SpectrumError("a record must be a list of at least four finite numbers")
    bins = np.abs(scipy.fft.rfft(record)) ** 2 / record.size ** 2
    bins[1:] *= 2
    if record.size % 2 == 0:
        bins[-1] /= 2
    return bins


def _split(record, signal_bin):
    bins = power(record)
    whole = isinstance(signal_bin, (int, np.integer)) and not isinstance(signal_bin, bool)
    if not whole or not 0 < signal_bin < bins.size - 1:
        raise SpectrumError(f"the signal bin must be a whole number between DC and Nyquist, not {signal_bin!r}")
    others = np.delete(bins[1:], signal_bin - 1)
    if bins[signal_bin] <= 0:
        raise SpectrumError("the record holds no signal in its signal bin")
    return bins[signal_bin], others


def sndr(record, signal_bin):
    """Signal bin against every other bin but DC, in dB."""
    signal, others = _split(record, signal_bin)
    if others.sum() <= 0:
        raise SpectrumError("the record holds no noise or distortion, so its SNDR is unbounded")
    return float(10 * np.log10(signal / others.sum()))


def sfdr(record, signal_bin):
    """Signal bin against the largest other bin up to Nyquist, in dBc."""
    signal, others = _split(record, signal_bin)
    if others.max() <= 0:
        raise SpectrumError("the record holds no spur, so its SFDR is unbounded")
    return float(10 * np.log10(signal / others.max()))

"""The 31 comparators, the encoder and the test tone."""

import dataclasses
import math

import numpy as np

from model.parameters import POSITIONS


def unresolved_window(vdd, tau_latch, resolve_time, preamp_gain):
    """Input-referred overdrive below which the latch has not regenerated to a full level in time."""
    return vdd * math.exp(-resolve_time / tau_latch) / preamp_gain


def decide(overdrive, noise, window, rng):
    """Decisions on the input minus the level, 1 above; an overdrive inside the window is a coin toss."""
    overdrive = np.asarray(overdrive, dtype=float)
    if np.any(noise):
        overdrive = overdrive + noise * rng.standard_normal(overdrive.shape)
    bits = overdrive > 0
    unresolved = np.abs(overdrive) < window
    if np.any(unresolved):
        bits = np.where(unresolved, rng.random(overdrive.shape) < 0.5, bits)
    return bits


def encode(thermometer):
    """Output codes from thermometer bits, position 1 first along the last axis."""
    bits = np.asarray(thermometer, dtype=bool)
    if bits.shape[-1] != POSITIONS:
        raise ValueError(f"a thermometer word has {POSITIONS} bits, not {bits.shape[-1]}")
    ones = np.ones(bits.shape[:-1] + (1,), dtype=bool)
    zeros = ~ones

    # three-input majority, ones below position 1 and zeros above 31
    padded = np.concatenate([ones, bits, zeros], axis=-1).astype(int)
    majority = padded[..., :-2] + padded[..., 1:-1] + padded[..., 2:] >= 2

    # top of the ones, then the OR of the binary codes of every top found
    top = majority & ~np.concatenate([majority[..., 1:], zeros], axis=-1)
    return np.bitwise_or.reduce(np.where(top, np.arange(1, POSITIONS + 1), 0), axis=-1)


@dataclasses.dataclass(frozen=True)
class Tone:
    middle: float
    amplitude: float
    frequency: float

    def __call__(self, time):
        return self.middle + self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(time))


def coherent_tone(parameters, samples, periods, dbfs=-1.0):
    """A sine of whole periods in the record, centred on the full scale."""
    if not all(isinstance(count, (int, np.integer)) and not isinstance(count, bool) for count in (samples, periods)):
        raise ValueError(f"samples and periods must be whole numbers, not {samples!r} and {periods!r}")
    if samples < 2 or periods < 1 or 2 * periods >= samples:
        raise ValueError(f"{periods} periods in {samples} samples do not lie below Nyquist")
    if periods % 2 == 0 or math.gcd(periods, samples) != 1:
        raise ValueError(f"the periods must be odd and prime to the record length, not {periods} in {samples}")
    full_scale = (parameters.vrefp - parameters.vrefn) / 2
    return Tone((parameters.vrefp + parameters.vrefn) / 2, full_scale * 10 ** (dbfs / 20),
                periods * parameters.fclk / samples)


def convert(vin, levels, parameters, samples, rng):
    """Codes of consecutive samples of vin(time), each comparator sampling at its own aperture delay.

    levels are the conversion transition levels, the trimmed test-mode levels plus each position's shift.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (POSITIONS,):
        raise ValueError(f"the converter takes {POSITIONS} levels, not shape {levels.shape}")
    window = unresolved_window(parameters.vdd, parameters.tau_latch, parameters.resolve_time, parameters.preamp_gain)
    time = np.arange(samples)[:, None] / parameters.fclk + parameters.aperture
    return encode(decide(vin(time) - levels, parameters.noise, window, rng))

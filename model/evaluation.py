"""Median SNDR and SFDR over mismatch draws, and the trimmed levels of the measured sample."""

import dataclasses

import numpy as np

from model import calibration, converter, spectrum, trim
from model.parameters import POSITIONS, per_position_array

DRAWS = 20
SAMPLES = 4096
PERIODS = 2039


@dataclasses.dataclass(frozen=True, eq=False)
class Figures:
    sndr_db: float
    sfdr_db: float
    sndr_draws: np.ndarray
    sfdr_draws: np.ndarray
    offsets: np.ndarray
    codes: np.ndarray


@dataclasses.dataclass(frozen=True, eq=False)
class Prediction:
    levels: np.ndarray
    codes: np.ndarray


def steps(parameters):
    return trim.step(parameters.veff, parameters.unit_cap, parameters.load_cap)


def window(parameters):
    return converter.unresolved_window(parameters.vdd, parameters.tau_latch, parameters.resolve_time,
                                       parameters.preamp_gain)


def conversion_levels(taps, offsets, step_sizes, codes, shifts):
    """Trimmed test-mode levels moved by each position's shift into conversion."""
    return taps + trim.offset(offsets, step_sizes, codes) + shifts


def figures(parameters, draws=DRAWS, samples=SAMPLES, periods=PERIODS):
    """Median SNDR and SFDR of a -1 dBFS coherent tone over offset sets drawn with seeds 1 to draws.

    Each set is drawn from the mean and spread of the measured test-mode offsets, calibrated with
    noise and the majority of eight, and converts the tone with the measured shifts, noise, aperture
    delays and metastability.
    """
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise ValueError(f"draws must be a whole number of at least 1, not {draws!r}")
    if samples < SAMPLES:
        raise ValueError(f"a record needs at least {SAMPLES} samples, not {samples}")
    tone = converter.coherent_tone(parameters, samples, periods)
    sndr, sfdr, drawn, codes = [], [], [], []
    for seed in range(1, draws + 1):
        offsets, trimmed, output = draw(parameters, seed, tone, samples)
        sndr.append(spectrum.sndr(output, periods))
        sfdr.append(spectrum.sfdr(output, periods))
        drawn.append(offsets)
        codes.append(trimmed)
    return Figures(float(np.median(sndr)), float(np.median(sfdr)), np.array(sndr), np.array(sfdr), np.array(drawn),
                   np.array(codes))


def draw(parameters, seed, tone, samples):
    """One offset set drawn with its seed from the measured test-mode offsets, its calibrated codes, and the output
    codes of the tone."""
    rng = np.random.default_rng(seed)
    step_sizes, unresolved = steps(parameters), window(parameters)
    offsets = rng.normal(np.mean(parameters.tm_offsets), np.std(parameters.tm_offsets, ddof=1), POSITIONS)
    trimmed = calibration.calibrate(
        offsets, step_sizes, lambda overdrive: converter.decide(overdrive, parameters.noise, unresolved, rng))
    levels = conversion_levels(parameters.taps, offsets, step_sizes, trimmed, parameters.shifts)
    return offsets, trimmed, converter.convert(tone, levels, parameters, samples, rng)


def predict_levels(parameters, shifts):
    """Conversion levels of the measured sample after a calibration of one noise-free decision a step.

    shifts are those of the arrangement whose levels are compared, which need not be the converter's.
    An overdrive of exactly zero reads 0.
    """
    shifts = per_position_array(shifts, "shifts")
    step_sizes = steps(parameters)
    codes = calibration.calibrate(parameters.tm_offsets, step_sizes, lambda overdrive: overdrive > 0,
                                  decisions=1, majority=1)
    return Prediction(conversion_levels(parameters.taps, parameters.tm_offsets, step_sizes, codes, shifts), codes)

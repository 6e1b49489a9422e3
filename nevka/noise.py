"""Input-referred noise of a clocked comparator from small-signal spectra, as an estimate."""

import numpy as np

from nevka.measure import MeasurementError, _array


def integrated_noise(frequency, density, window):
    """Rms input noise of an amplifier that integrates for a fixed window, from its input-referred density.

    The density is one-sided, in V/sqrt(Hz). Integration over a window of length T weights the spectrum by
    sinc^2(pi f T), which passes white noise as if through a bandwidth of 1/(2T).
    """
    frequency = _array(frequency, "frequency")
    density = _array(density, "density", frequency.size)
    if window <= 0 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the window must be positive and the frequencies must rise from above zero")
    if frequency[-1] * window < 20:
        raise MeasurementError("the spectrum must reach well past 1/T")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def combined(*parts):
    return float(np.sqrt(sum(part ** 2 for part in parts)))

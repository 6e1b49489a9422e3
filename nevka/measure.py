"""Figures of the converter from transition levels, output codes and supply currents."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} must be a non-empty list of finite numbers")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name} has {array.size} values, not {length}")
    return array


def bisect(decide, low, high, steps):
    """Transition levels of comparators that read 1 above their level.

    decide(levels) returns one truth value a comparator. A level that ends within two resolution steps of
    its window's edge was never bracketed, so the search fails rather than report the edge.
    """
    level, stuck = _bisect(decide, low, high, steps)
    if np.any(stuck):
        raise MeasurementError(f"comparators {[int(index) + 1 for index in np.flatnonzero(stuck)]} have no transition inside their windows")
    return level


def search(decide, low, high, steps, tries=3, sparse=False):
    """Transition levels in predicted windows; a level found at a window's edge is searched again beyond it.

    The new window is three times as wide and reaches two widths past the edge, so a poor prediction
    costs clocks rather than the run. Comparators already found are fed their own level meanwhile.
    With sparse, where each decision costs a clock of its own, decide gets NaN for comparators already
    found and need not decide them, and a widened window takes two more steps so that its resolution holds.
    """
    low, high = _window(low, high, steps)
    found = np.full(low.size, np.nan)
    for _ in range(tries):
        level, stuck = _bisect(decide, low, high, steps, np.isnan(found) if sparse else None)
        fresh = np.isnan(found) & ~stuck
        found[fresh] = level[fresh]
        missing = np.isnan(found)
        if not np.any(missing):
            return found
        width = high - low
        below = missing & (level - low < (high - level))
        above = missing & ~below
        low, high = (np.where(below, low - 2 * width, np.where(above, high - width, level - width / 2)),
                     np.where(below, low + width, np.where(above, high + 2 * width, level + width / 2)))
        if sparse:
            steps += 2
    raise MeasurementError(f"comparators {[int(index) + 1 for index in np.flatnonzero(np.isnan(found))]} have no transition "
                           f"within {tries} widened windows")


def _window(low, high, steps):
    low, high = _array(low, "low"), _array(high, "high", len(np.atleast_1d(low)))
    if np.any(high <= low) or steps < 1:
        raise MeasurementError("each window must have high above low, and the search at least one step")
    return low, high


def _bisect(decide, low, high, steps, asked=None):
    low, high = _window(low, high, steps)
    start_low, start_high = low.copy(), high.copy()
    for _ in range(steps):
        middle = (low + high) / 2
        above = np.asarray(decide(middle if asked is None else np.where(asked, middle, np.nan)), dtype=bool)
        if above.shape != middle.shape:
            raise MeasurementError(f"decide gave {above.shape} answers for {middle.shape} levels")
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    level = (low + high) / 2
    margin = 2 * (start_high - start_low) / 2 ** steps
    stuck = (level - start_low < margin) | (start_high - level < margin)
    return level, stuck


def trim_step(level_0, level_63, level_64, level_127):
    """The larger of the mean step and the step across the middle carry, a comparator."""
    level_0, level_127 = _rising_trim(level_0, level_127)
    level_63, level_64 = _array(level_63, "level_63", level_0.size), _array(level_64, "level_64", level_0.size)
    return np.maximum((level_127 - level_0) / 127, level_64 - level_63)


def trim_range(level_0, level_64, level_127):
    """The smaller of the two halves of the trim, a comparator."""
    level_0, level_127 = _rising_trim(level_0, level_127)
    level_64 = _array(level_64, "level_64", level_0.size)
    return np.minimum(level_127 - level_64, level_64 - level_0)


def _rising_trim(level_0, level_127):
    """A trim that falls or stays put is a measured fault of the circuit, so it gives a negative or zero range."""
    level_0 = _array(level_0, "level_0")
    return level_0, _array(level_127, "level_127", level_0.size)


def offset_sigma(levels, taps):
    """Standard deviation over the comparators of the transition level minus its tap."""
    levels = _array(levels, "levels")
    offsets = levels - _array(taps, "taps", levels.size)
    if offsets.size < 2:
        raise MeasurementError("a sigma needs at least two comparators")
    return float(np.std(offsets, ddof=1))


def dnl(levels):
    """Worst DNL of the inner codes, in LSB of the mean code width between the first and last transition."""
    levels = _array(levels, "levels")
    if levels.size < 3:
        raise MeasurementError("a DNL needs at least three transition levels")
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise MeasurementError("the transition levels fall from first to last")
    return float(np.max(np.abs(widths / lsb - 1)))


def missing_codes(codes, bits):
    """Codes of the full scale that never appear."""
    codes = _codes(codes, bits)
    return sorted(set(range(2 ** bits)) - set(codes.tolist()))


def reversals(codes, bits):
    """Times the code falls between consecutive samples of a rising input."""
    codes = _codes(codes, bits)
    return int(np.sum(np.diff(codes) < 0))


def _codes(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be a list of at least two whole numbers")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise MeasurementError(f"a code lies outside 0 to {2 ** bits - 1}")
    return codes


def code_from_bits(bit_levels, threshold):
    """Codes from sampled output bits, least significant first, each a list of levels."""
    levels = np.asarray(bit_levels, dtype=float)
    if levels.ndim != 2 or not np.all(np.isfinite(levels)):
        raise MeasurementError("bit levels must be a table of finite numbers, one row a bit")
    unclear = np.abs(levels - threshold) < 0.2 * threshold
    if np.any(unclear):
        raise MeasurementError(f"{int(unclear.sum())} output bits are within 20% of the threshold when read")
    weights = 2 ** np.arange(levels.shape[0])
    return (levels > threshold).astype(int).T @ weights


def average_power(time, supplies, start, periods, period):
    """Mean power over whole clock periods, from (volts, current out of the source) pairs."""
    time = _array(time, "time")
    stop = start + periods * period
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError("the averaging window lies outside the run")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    total = np.zeros_like(time)
    for volts, current in supplies:
        total += _array(volts, "volts", time.size) * _array(current, "current", time.size)
    grid = np.linspace(start, stop, 20 * periods * 50 + 1)
    return float(np.trapezoid(np.interp(grid, time, total), grid) / (stop - start))


def crossing(time, values, level, after, rising=None):
    """First time after a given time at which the values cross a level, linearly interpolated."""
    time, values = _array(time, "time"), _array(values, "values", np.asarray(time).size)
    above = values > level
    for index in np.flatnonzero((np.diff(above.astype(int)) != 0) & (time[1:] > after)):
        if rising is None or bool(above[index + 1]) == rising:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return float(time[index] + fraction * (time[index + 1] - time[index]))
    raise MeasurementError(f"no {'rising ' if rising else 'falling ' if rising is False else ''}crossing of {level:g} after {after:g}")


def regeneration(overdrive, decision_time, span):
    """Time constant and intercept of decision_time = intercept - tau ln(overdrive), over overdrives inside span.

    Smaller overdrives sit near a search's resolution and larger ones are set by the amplifier, so both are left out.
    """
    overdrive = np.abs(_array(np.ravel(overdrive), "overdrive"))
    decision_time = _array(np.ravel(decision_time), "decision_time", overdrive.size)
    used = (overdrive >= span[0]) & (overdrive <= span[1])
    if used.sum() < 20 or np.ptp(np.log(overdrive[used])) < 1:
        raise MeasurementError(f"only {used.sum()} decisions over less than a factor e of overdrive lie in the fit's span")
    slope, intercept = np.polyfit(np.log(overdrive[used]), decision_time[used], 1)
    if slope >= 0:
        raise MeasurementError("the decision time does not fall as the overdrive grows")
    return float(-slope), float(intercept)


def at_own_tap(taps, levels, values):
    """Each comparator's value at its own tap, from values read with the input at a few levels (rows) for all of them."""
    taps = _array(taps, "taps")
    levels = _array(levels, "levels")
    values = np.asarray(values, dtype=float)
    if values.shape != (levels.size, taps.size) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"values must be {levels.size} rows of {taps.size} finite numbers")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels must rise")
    if taps.min() < levels[0] - 1e-9 or taps.max() > levels[-1] + 1e-9:
        raise MeasurementError("a tap lies outside the levels read, where the values would be extrapolated")
    return np.array([np.interp(tap, levels, values[:, index]) for index, tap in enumerate(taps)])

import dataclasses
import resource
import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

MISMATCH_FLOOR = 0.5e-3
NOMINAL_FCLK = 200e6
# largest step a code, for the windows of the end codes; a wider trim is found by widening
STEEPEST = 3e-3
# bisection steps of each search: the carry levels are read to 62.5 uV, the trimmed levels to 250 uV (a quantization
# of 72 uV rms beside a residual sigma near 1.3 mV) and the end codes to under 1 mV
CLOCKS = {"calibration": 7, "trimmed": 6, "level127": 7, "level0": 6, "level64": 7, "level63": 6}
# the mean step above the calibrated code grows with the input pair's effective gate voltage from the bottom tap to
# the top; in every sample and corner of the trim bench in the CI run of bc8a356 (3 um tail) and in the first ss_cold
# sample with the 2.25 um tail it lay above 1.25 times the lower and below 0.9 times the upper of these bounds at every
# position (mV a code, by position, straight between them), so code 127 is searched within them
UP_STEP_BOUNDS = {1: (0.4, 1.05), 8: (0.55, 1.4), 16: (0.7, 1.7), 24: (0.8, 1.9), 31: (0.85, 2.2)}
# code 0 lies below the calibrated level by the code times the mean step above that code, scaled within this span:
# the mean step below each calibrated code was 0.88 to 1.00 of the one above it in every sample and corner of the
# trim bench in the CI run of bc8a356
DOWN_SPAN = (0.8, 1.1)
# the code-0 window needs the steps above the code; for codes this close to 127 the wide window serves
FEW_UP_STEPS = 7
# the calibrated levels sit up to about 6 mV below their taps at tt, because test mode and conversion differ
TRIMMED_WINDOW = 0.008
# the carry step lies within this much of the mean step
CARRY_WINDOW = 0.002
# the rows of the trim across its range and of the trimmed-once levels take three samples; later samples
# of the typical corner serve the residual, DNL and code-64 spread alone
FULL_SAMPLES = 3
SPREAD_STEPS = 8
# the codes are used unchanged at the supply and temperature ends farther from those of calibration
SUPPLY_RANGE = (1.7, 1.9)
TEMPERATURE_RANGE = (0.0, 85.0)
# about the calibrated offsets, which drift with supply and temperature
FAR_WINDOW = 0.008
FAR_STEPS = 6


def trim():
    run = bench.conditions()
    bench.source("schematic simulation, decisions at consecutive clocks")
    path = bench.deck(run, "trim array of 31 comparators", ["nevka_comparator"], comparators.circuit(run))
    session = bench.transient_session(run, "trim", path)
    # the 250 MS/s runs judge DNL alone, so they stop after the trimmed levels
    linearity_only = run.fclk != NOMINAL_FCLK
    spread_only = not linearity_only and run.seed.isdigit() and int(run.seed) > FULL_SAMPLES
    planned = comparators.WARM_CLOCKS + comparators.MODE_CLOCKS + sum(CLOCKS.values()) * 2
    array = comparators.Array(run, session, planned)
    # test mode from the operating point on, so the only change of mode is the one after calibration
    array.set_test_mode(True)
    ones = np.ones(comparators.POSITIONS.size, dtype=int)
    started = time.process_time()
    array.set_codes(64 * ones)
    array.set_inputs([run.tap(position) for position in comparators.POSITIONS])
    array.clocks.skip(comparators.WARM_CLOCKS)
    taps = array.taps()

    # calibration, then the levels it leaves
    codes = comparators.calibrate(array)
    trimmed = comparators.level_at(array, codes, taps - TRIMMED_WINDOW, taps + TRIMMED_WINDOW, CLOCKS["trimmed"])
    print(f"calibrated trim codes: {' '.join(map(str, codes))}", flush=True)
    bench.figure("residual_sigma_mv", 1e3 * measure.offset_sigma(trimmed, taps))
    bench.figure("dnl_lsb", measure.dnl(trimmed))
    if linearity_only:
        report(started, array)
        return
    if spread_only:
        middle = code64_levels(array, codes, trimmed)
        check_mismatch(run, middle, taps)
        bench.figure("pretrim_sigma_mv", 1e3 * measure.offset_sigma(middle, taps))
        report(started, array)
        return

    # levels across the trim
    # the end codes bound the trim from the calibrated level, the middle codes are predicted from them
    highest = code127_levels(array, codes, trimmed)
    lowest = code0_levels(array, codes, trimmed, highest)
    guess = np.where(codes >= 64, lowest + (trimmed - lowest) * 64 / np.maximum(codes, 1),
                     trimmed + (highest - trimmed) * (64 - codes) / np.maximum(127 - codes, 1))
    middle = comparators.level_at(array, 64 * ones, guess - 0.004, guess + 0.004, CLOCKS["level64"])
    mean_step = (highest - lowest) / 127
    below = comparators.level_at(array, 63 * ones, middle - mean_step - CARRY_WINDOW, middle - mean_step + CARRY_WINDOW,
                                 CLOCKS["level63"])
    step = measure.trim_step(lowest, below, middle, highest)
    reach = measure.trim_range(lowest, middle, highest)

    with open(run.folder / "trim.csv", "w") as table:
        table.write("position,tap_v,code,trimmed_v,level0_v,level63_v,level64_v,level127_v\n")
        for row in zip(comparators.POSITIONS, taps, codes, trimmed, lowest, below, middle, highest):
            table.write(",".join(f"{value:.7g}" for value in row) + "\n")

    check_mismatch(run, middle, taps)
    bench.figure("step_mv", 1e3 * step.max())
    bench.figure("range_mv", 1e3 * reach.min())
    bench.figure("pretrim_sigma_mv", 1e3 * measure.offset_sigma(middle, taps))

    # trimmed once
    far = far_conditions(run)
    print(f"codes kept, levels at {far.vdd:g} V and {far.temp:g} C", flush=True)
    moved = use_codes(far, session, codes)
    far_taps = moved.taps()
    far_offsets = far_taps + trimmed - taps
    far_levels = comparators.level_at(moved, codes, far_offsets - FAR_WINDOW, far_offsets + FAR_WINDOW, FAR_STEPS)
    bench.figure("once_residual_sigma_mv", 1e3 * measure.offset_sigma(far_levels, far_taps))
    bench.figure("once_dnl_lsb", measure.dnl(far_levels))
    report(started, array, moved)


def code127_levels(array, codes, trimmed):
    """Code-127 levels in windows set by the bounds of the mean step at each position."""
    ones = np.ones(codes.size, dtype=int)
    anchors = sorted(UP_STEP_BOUNDS)
    least, most = (1e-3 * np.interp(comparators.POSITIONS, anchors, [UP_STEP_BOUNDS[p][k] for p in anchors]) for k in (0, 1))
    low = trimmed + (127 - codes) * least - 0.001
    high = trimmed + (127 - codes) * most + 0.001
    return comparators.level_at(array, 127 * ones, low, high, CLOCKS["level127"])


def code0_levels(array, codes, trimmed, highest):
    """Code-0 levels in windows predicted from the mean step above each calibrated code."""
    ones = np.ones(codes.size, dtype=int)
    if np.any(127 - codes < FEW_UP_STEPS):
        steps = CLOCKS["level0"] + 2
        return comparators.level_at(array, 0 * ones, trimmed - 0.001 - codes * STEEPEST, trimmed + 0.001, steps)
    step_up = (highest - trimmed) / (127 - codes)
    low = trimmed - codes * step_up * DOWN_SPAN[1] - 0.001
    high = trimmed - codes * step_up * DOWN_SPAN[0] + 0.001
    return comparators.level_at(array, 0 * ones, low, high, CLOCKS["level0"])


def code64_levels(array, codes, trimmed):
    """Code-64 levels from the calibrated ones, in windows that no trim step steeper than STEEPEST leaves."""
    ones = np.ones(codes.size, dtype=int)
    reach = np.abs(codes - 64) * STEEPEST
    low = np.where(codes >= 64, trimmed - reach, trimmed) - 0.001
    high = np.where(codes >= 64, trimmed, trimmed + reach) + 0.001
    return comparators.level_at(array, 64 * ones, low, high, SPREAD_STEPS)


def check_mismatch(run, middle, taps):
    # levels fall on the bisection grid, so equal offsets are normal; a narrow spread is not
    if run.seed and np.std(middle - taps) < MISMATCH_FLOOR:
        raise measure.MeasurementError("the code-64 offsets spread by less than 0.5 mV, so the comparators' mismatch draws are alike")


def far_end(value, ends):
    """The end of a range farther from a value; the lower end where both are as far."""
    return max(ends, key=lambda end: round(abs(end - value), 9))


def far_conditions(run):
    return dataclasses.replace(run, vdd=far_end(run.vdd, SUPPLY_RANGE), temp=far_end(run.temp, TEMPERATURE_RANGE))


def use_codes(far, session, codes):
    """A new transient of the same sample at other supply and temperature, in conversion with the given codes.

    The nodes saved for the first transient are saved again, so they are not asked for twice.
    """
    session.command(f"option temp={far.temp:g}")
    bench.set_supply(session, far)
    planned = comparators.WARM_CLOCKS + FAR_STEPS * 3
    moved = comparators.Array(far, session, planned, save=False)
    moved.set_test_mode(False)
    moved.set_codes(codes)
    moved.set_inputs([far.tap(position) for position in comparators.POSITIONS])
    moved.clocks.skip(comparators.WARM_CLOCKS)
    return moved


def report(started, *arrays):
    seconds = time.process_time() - started
    clocks = sum(array.clocks.edge + 1 for array in arrays)
    decisions = sum(array.decisions for array in arrays)
    print(f"cpu: {seconds / clocks:.2f} s a clock of the array, {clocks} clocks ({decisions} decisions), "
          f"{time.process_time():.0f} s in all, peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


bench.main(trim)

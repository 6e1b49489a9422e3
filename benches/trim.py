import numpy as np

from nevka import array as comparators
from nevka import bench, measure


def trim():
    run = bench.conditions()
    path = bench.deck(run, "trim array of 31 comparators", ["nevka_comparator"], comparators.circuit(run))
    session = bench.session(run, "trim")
    session.load(path)
    array = comparators.Array(run, session)
    taps = array.taps()
    ones = np.ones(comparators.POSITIONS.size, dtype=int)

    # calibration, then the levels it leaves
    codes = comparators.calibrate(array)
    trimmed = comparators.level_at(array, codes, taps - 0.024, taps + 0.024, 11)

    # levels across the trim
    middle = comparators.level_at(array, 64 * ones, taps - 0.064, taps + 0.064, 11)
    lowest = comparators.level_at(array, 0 * ones, middle - 0.2, middle + 0.001, 10)
    highest = comparators.level_at(array, 127 * ones, middle - 0.001, middle + 0.2, 10)
    below = comparators.level_at(array, 63 * ones, middle - 0.006, middle + 0.0005, 9)
    step = measure.trim_step(lowest, below, middle, highest)
    reach = measure.trim_range(lowest, middle, highest)

    offsets = middle - taps
    if run.seed and np.min(np.diff(np.sort(offsets))) < 1e-7:
        raise measure.MeasurementError("two comparators have the same offset to 0.1 uV, so their mismatch draws are alike")

    bench.figure("step_mv", 1e3 * step.max())
    bench.figure("range_mv", 1e3 * reach.min())
    bench.figure("pretrim_sigma_mv", 1e3 * measure.offset_sigma(middle, taps))
    bench.figure("residual_sigma_mv", 1e3 * measure.offset_sigma(trimmed, taps))
    bench.figure("dnl_lsb", measure.dnl(trimmed))
    with open(run.folder / "trim.csv", "w") as table:
        table.write("position,tap_v,code,trimmed_v,level0_v,level63_v,level64_v,level127_v\n")
        for row in zip(comparators.POSITIONS, taps, codes, trimmed, lowest, below, middle, highest):
            table.write(",".join(f"{value:.7g}" for value in row) + "\n")
    print(f"decisions: {array.decisions} runs of 1.25 clocks", flush=True)


bench.main(trim)

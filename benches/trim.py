import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

MISMATCH_FLOOR = 0.5e-3


def trim():
    run = bench.conditions()
    bench.source("schematic simulation")
    path = bench.deck(run, "trim array of 31 comparators", ["nevka_comparator"], comparators.circuit(run))
    session = bench.session(run, "trim")
    session.load(path)
    array = comparators.Array(run, session)
    taps = array.taps()
    ones = np.ones(comparators.POSITIONS.size, dtype=int)

    # calibration, then the levels it leaves
    codes = comparators.calibrate(array)
    trimmed = comparators.level_at(array, codes, taps - 0.024, taps + 0.024, 10)

    # levels across the trim
    # the carry step needs the fine time step, the halves of the trim and the pre-trim spread do not
    middle = comparators.level_at(array, 64 * ones, taps - 0.064, taps + 0.064, 9, fine=False)
    lowest = comparators.level_at(array, 0 * ones, middle - 0.2, middle + 0.02, 8, fine=False)
    highest = comparators.level_at(array, 127 * ones, middle - 0.02, middle + 0.2, 8, fine=False)
    middle_fine = comparators.level_at(array, 64 * ones, middle - 0.001, middle + 0.001, 6)
    # a weak upper bit puts code 63 above code 64, so the window reaches past it
    below = comparators.level_at(array, 63 * ones, middle_fine - 0.006, middle_fine + 0.004, 7)
    step = measure.trim_step(lowest, below, middle_fine, highest)
    reach = measure.trim_range(lowest, middle, highest)

    with open(run.folder / "trim.csv", "w") as table:
        table.write("position,tap_v,code,trimmed_v,level0_v,level63_v,level64_v,level64_fine_v,level127_v\n")
        for row in zip(comparators.POSITIONS, taps, codes, trimmed, lowest, below, middle, middle_fine, highest):
            table.write(",".join(f"{value:.7g}" for value in row) + "\n")

    # levels fall on the bisection grid, so equal offsets are normal; a narrow spread is not
    if run.seed and np.std(middle - taps) < MISMATCH_FLOOR:
        raise measure.MeasurementError("the code-64 offsets spread by less than 0.5 mV, so the comparators' mismatch draws are alike")

    bench.figure("step_mv", 1e3 * step.max())
    bench.figure("range_mv", 1e3 * reach.min())
    bench.figure("pretrim_sigma_mv", 1e3 * measure.offset_sigma(middle, taps))
    bench.figure("residual_sigma_mv", 1e3 * measure.offset_sigma(trimmed, taps))
    bench.figure("dnl_lsb", measure.dnl(trimmed))
    print(f"cpu: {time.process_time():.0f} s for {array.decisions} runs of 1.25 clocks", flush=True)


bench.main(trim)

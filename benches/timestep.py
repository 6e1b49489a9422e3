import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

POSITIONS = np.array([1, 16, 31])
REFERENCE = ("option reltol=1e-4", "option trtol=7", "option chgtol=1e-14")
REFERENCE_STEP = 5e-12
WINDOW = 0.04
STEPS = 13


def array_for(run, session, max_step, clocks):
    array = comparators.Array(run, session, comparators.WARM_CLOCKS + clocks, positions=POSITIONS, max_step=max_step)
    array.set_codes(np.full(POSITIONS.size, 64))
    array.set_inputs([run.tap(position) for position in POSITIONS])
    array.set_test_mode(False)
    array.clocks.skip(comparators.WARM_CLOCKS)
    return array


def timestep():
    """The benches' settings against a 5 ps run, on the same input at every clock.

    The reference searches the code-64 levels; the benches' settings then replay its inputs. Replaying
    keeps the comparators' memory of earlier inputs the same in both runs, so only the time step differs.
    """
    run = bench.conditions()
    bench.source("schematic simulation, three comparators of the array")
    path = bench.deck(run, "timestep three comparators of the array", ["nevka_comparator"], comparators.circuit(run, POSITIONS))
    session = bench.session(run, "timestep")
    session.load(path)
    session.command(bench.SPARSE_LARGE)
    for line in REFERENCE:
        session.command(line)
    taps = np.array([run.tap(position) for position in POSITIONS])

    started = time.process_time()
    reference = comparators.Recorded(array_for(run, session, REFERENCE_STEP, 3 * STEPS))
    levels = measure.search(reference, taps - WINDOW, taps + WINDOW, STEPS)
    reference_cost = (time.process_time() - started) / (reference.array.clocks.edge + 1)

    for line in bench.SOLVER:
        session.command(line)
    started = time.process_time()
    chosen = array_for(run, session, bench.MAX_STEP, len(reference.inputs))
    differing = []
    for inputs, decided in zip(reference.inputs, reference.decisions):
        wrong = chosen.decide_inputs(inputs) != decided
        differing += list(np.abs(inputs - levels)[wrong])
    chosen_cost = (time.process_time() - started) / (chosen.clocks.edge + 1)

    # the largest overdrive from the reference level at which the two runs decided differently
    bench.figure("step_error_mv", 1e3 * max(differing, default=0.0))
    print(f"{len(differing)} of {POSITIONS.size * len(reference.inputs)} decisions differ from the 5 ps run", flush=True)
    for position, level in zip(POSITIONS, levels):
        print(f"position {position}: code-64 level {1e3 * (level - run.tap(position)):+.4f} mV from its tap at a 5 ps step", flush=True)
    print(f"cpu: {reference_cost:.2f} s a clock at a 5 ps step, {chosen_cost:.2f} s with the benches' settings, "
          f"{time.process_time():.0f} s in all", flush=True)


bench.main(timestep)

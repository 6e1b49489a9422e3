import resource
import time

import numpy as np

import model
from nevka import array as comparators
from nevka import bench, core, measure, noise

# trim relation inputs: a unit's on-minus-off capacitance from the bank's device sizes, and one amplifier output's
# load from the cells' devices and wire estimates; the model's Veff is then the one that the measured mean step
# implies through the relation
UNIT_CAP = 0.45e-15
LOAD_CAP = 88e-15
# the code-64 offsets spread by 5.6 to 7.3 mV in the trim bench's samples, so the window holds 3.3 sigma and a
# level outside it is searched again beyond its edge
OFFSET_WINDOW = 0.024
OFFSET_STEPS = 7
# the mean step a code lies within these bounds at every tap and corner of the trim bench
STEP_BOUNDS = (0.3e-3, 3e-3)
END_STEPS = 6
TRIMMED_WINDOW = 0.008
TRIMMED_STEPS = 6
# the bus's shift and aperture delay are read with VIN on these taps, and taken at each tap between them
BUS_POSITIONS = (1, 8, 16, 24, 31)
NOISE_POSITIONS = (1, 31)
# decisions whose overdrive lies in this span set the regeneration fit: smaller ones sit near the search's
# resolution, larger ones are amplifier-limited
FIT_OVERDRIVE = (1e-3, 12e-3)
# the levels that the transistors' calibration leaves are compared at the typical corner alone
AGREEMENT_CORNER = "tt"


def held_in_array(run, session, clocks, edge):
    """Differential input held by each comparator of the array just before its tail turns on."""
    return core.held_differences(run, session, clocks, edge, comparators.POSITIONS, phase=lambda _: "v(phe)",
                                 instance="xc{}".format)


def decision_times(run, session, clocks, edges):
    """PHE rising to the first of the latch's set and reset falling, for each comparator at each edge."""
    points = session.vector("time")
    phase = session.vector("v(phe)")
    times = np.zeros((len(edges), comparators.POSITIONS.size))
    for row, edge in enumerate(edges):
        start = measure.crossing(points, phase, run.vdd / 2, clocks.edge_time(edge), rising=True)
        for column, position in enumerate(comparators.POSITIONS):
            first = np.minimum(session.vector(f"v(xc{position}.setb)"), session.vector(f"v(xc{position}.resetb)"))
            times[row, column] = measure.crossing(points, first, run.vdd / 2, start, rising=False) - start
    return times


def evaluate_window(run, session, clocks, edge):
    points = session.vector("time")
    phase = session.vector("v(phe)")
    start = measure.crossing(points, phase, run.vdd / 2, clocks.edge_time(edge), rising=True)
    return measure.crossing(points, phase, run.vdd / 2, start, rising=False) - start


def array_figures(run, session):
    """Offsets, trim steps, own shifts and the latch's regeneration from the 31 comparators, each on its own input."""
    agreement = run.corner == AGREEMENT_CORNER
    path = bench.deck(run, "model_array comparators each on its own input", ["nevka_comparator"], comparators.circuit(run))
    bench.load(session, path)
    saved = ["v(phe)"] + [f"v(xc{position}.{node})" for position in comparators.POSITIONS for node in ("inp", "inn", "setb", "resetb")]
    planned = comparators.WARM_CLOCKS + comparators.MODE_CLOCKS + 3 * OFFSET_STEPS + 2 * 3 * END_STEPS + 7 + 3 * TRIMMED_STEPS
    array = comparators.Array(run, session, planned, saved=saved)
    ones = np.ones(comparators.POSITIONS.size, dtype=int)
    array.set_test_mode(True)
    array.set_codes(64 * ones)
    array.set_inputs([run.tap(position) for position in comparators.POSITIONS])
    array.clocks.skip(comparators.WARM_CLOCKS)
    taps = array.taps()
    in_test = held_in_array(run, session, array.clocks, array.clocks.edge)

    # the transistors' own calibration, for the agreement
    codes = comparators.calibrate(array) if agreement else 64 * ones

    # conversion on the taps, then the levels across the trim
    array.set_test_mode(False)
    own_shifts = held_in_array(run, session, array.clocks, array.clocks.edge) - in_test
    logged = comparators.Recorded(array)
    array.set_codes(64 * ones)
    middle = measure.search(logged, taps - OFFSET_WINDOW, taps + OFFSET_WINDOW, OFFSET_STEPS)
    highest = comparators.level_at(array, 127 * ones, middle + 63 * STEP_BOUNDS[0], middle + 63 * STEP_BOUNDS[1], END_STEPS)
    lowest = comparators.level_at(array, 0 * ones, middle - 64 * STEP_BOUNDS[1], middle - 64 * STEP_BOUNDS[0], END_STEPS)
    trimmed = None
    if agreement:
        trimmed = comparators.level_at(array, codes, taps + own_shifts - TRIMMED_WINDOW, taps + own_shifts + TRIMMED_WINDOW,
                                       TRIMMED_STEPS)

    # regeneration: decision time against the log of the overdrive
    times = decision_times(run, session, array.clocks, logged.edges)
    tau, intercept = measure.regeneration(np.array(logged.inputs) - middle, times, FIT_OVERDRIVE)
    window = evaluate_window(run, session, array.clocks, array.clocks.edge)

    return dict(taps=taps, middle=middle, lowest=lowest, highest=highest, own_shifts=own_shifts, codes=codes,
                trimmed=trimmed, tau=tau, intercept=intercept, window=window, clocks=array.clocks.edge + 1)


def bus_figures(run, session):
    """Shift between the modes and aperture delay of each comparator on the core's shared input, at a few levels."""
    path = bench.deck(run, "model_bus whole core", ["nevka_core"], core.circuit(run, run.tap(BUS_POSITIONS[0])))
    bench.load(session, path)
    planned = comparators.WARM_CLOCKS + comparators.MODE_CLOCKS + 2 * len(BUS_POSITIONS) + 1
    array = comparators.Array(run, session, planned, tap_nodes=core.tap, saved=core.saved_nodes())
    source = bench.Input(session, run.tap(BUS_POSITIONS[0]), core.lead(run), core.SLOPE_TAIL)
    array.set_test_mode(True)
    array.set_codes(np.full(comparators.POSITIONS.size, 64))
    array.clocks.skip(comparators.WARM_CLOCKS)
    taps = array.taps()
    in_test = core.held_differences(run, session, array.clocks, array.clocks.edge, comparators.POSITIONS)

    array.set_test_mode(False)
    moment = array.clocks.next()
    errors, delays = [], []
    for position in BUS_POSITIONS:
        level = taps[position - 1]
        source.move(moment, level)
        moment = array.clocks.next()
        flat = core.held_differences(run, session, array.clocks, array.clocks.edge, comparators.POSITIONS)
        source.move(moment, level, core.SLOPE, array.clocks.edge_time(array.clocks.edge + 1))
        moment = array.clocks.next()
        sloped = core.held_differences(run, session, array.clocks, array.clocks.edge, comparators.POSITIONS)
        errors.append(flat - (level - taps) - in_test)
        delays.append((sloped - flat) / core.SLOPE)

    # each comparator at its own tap, between the levels read
    levels = taps[np.array(BUS_POSITIONS) - 1]
    shifts = measure.at_own_tap(taps, levels, errors)
    aperture = measure.at_own_tap(taps, levels, delays)
    return dict(shifts=shifts, aperture=aperture, clocks=array.clocks.edge + 1)


def model_bench():
    run = bench.conditions()
    bench.source("error-and-noise model on parameters from schematic simulations of this corner and sample")
    session = bench.session(run, "model")
    started = time.process_time()

    measured = array_figures(run, session)
    array_seconds = time.process_time() - started
    bus = bus_figures(run, session)
    bus_seconds = time.process_time() - started - array_seconds
    rms = {}
    for position in NOISE_POSITIONS:
        _, amplifier, sampled = noise.comparator_noise(run, session, position, f"model_noise{position} comparator at tap {position}")
        rms[position] = noise.combined(amplifier, sampled)
    simulated = time.process_time()

    taps = measured["taps"]
    mean_step = (measured["highest"] - measured["lowest"]) / 127
    parameters = model.Parameters(
        fclk=run.fclk, vrefn=run.vrefn, vrefp=run.vrefp, vdd=run.vdd, taps=taps,
        tm_offsets=measured["middle"] - measured["own_shifts"] - taps,
        veff=mean_step * LOAD_CAP / UNIT_CAP, unit_cap=UNIT_CAP, load_cap=LOAD_CAP,
        shifts=bus["shifts"], aperture=bus["aperture"],
        noise=np.interp(comparators.POSITIONS, NOISE_POSITIONS, [rms[position] for position in NOISE_POSITIONS]),
        # the fit gives the overdrive that resolves at time t as exp((intercept - t) / tau), which the model writes as
        # vdd exp(-t / tau) / gain
        tau_latch=measured["tau"], resolve_time=measured["window"], preamp_gain=run.vdd / np.exp(measured["intercept"] / measured["tau"]))
    model.save(parameters, run.folder / "parameters.json")
    result = model.figures(parameters)
    bench.figure("sndr_db", result.sndr_db)
    bench.figure("sfdr_db", result.sfdr_db)
    if measured["trimmed"] is not None:
        prediction = model.predict_levels(parameters, measured["own_shifts"])
        difference = (prediction.levels - measured["trimmed"]) / run.lsb
        bench.figure("agree_lsb", float(np.sqrt(np.mean(difference ** 2))))
        print("transistor and model codes: " + " ".join(f"{position}: {own}/{predicted_code}" for position, own, predicted_code
                                                        in zip(comparators.POSITIONS, measured["codes"], prediction.codes)), flush=True)

    print(f"pre-trim offset sigma {1e3 * np.std(parameters.tm_offsets):.2f} mV, mean step {1e3 * mean_step.min():.2f} to "
          f"{1e3 * mean_step.max():.2f} mV, shift {1e3 * bus['shifts'].min():+.2f} to {1e3 * bus['shifts'].max():+.2f} mV, "
          f"aperture {1e12 * bus['aperture'].min():.1f} to {1e12 * bus['aperture'].max():.1f} ps, noise "
          f"{1e3 * rms[NOISE_POSITIONS[0]]:.3f} to {1e3 * rms[NOISE_POSITIONS[-1]]:.3f} mV, regeneration {1e12 * measured['tau']:.1f} ps", flush=True)
    print(f"cpu: {array_seconds / measured['clocks']:.2f} s a clock of the array ({measured['clocks']} clocks), "
          f"{bus_seconds / bus['clocks']:.2f} s a clock of nevka_core ({bus['clocks']} clocks), "
          f"{time.process_time() - simulated:.1f} s in the model, {time.process_time():.0f} s in all, "
          f"peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


bench.main(model_bench)

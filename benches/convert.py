import os
import resource
import time

import numpy as np

from nevka import array as comparators
from nevka import bench, core, logic, measure

STEADY_CLOCKS = 2
# clocks that the transient allows from CAL_START to CAL_DONE; the logic bench holds the count to its limit
CALIBRATION_LIMIT = 90
# trimmed levels of a mismatch sample, searched one comparator a clock on the shared input, in windows about
# the tap less the shift of the held difference: four steps in +/-5 mV read a level to 0.31 mV, 0.18 mV rms
LEVEL_WINDOW = 0.005
LEVEL_STEPS = 4
LEVEL_TRIES = 3
# the held difference overstates the level's move: in both tt samples of the first run the levels lay 3.0 mV below
# to 2.9 mV above the tap less the shift, 1.2 mV above on average
WINDOW_CENTRE = 0.75e-3
# with mismatch the logic's codes spread by several steps; codes this alike mean the draws are missing
CODE_SPREAD_FLOOR = 1.0
# code 0 first, then for each tap: on the tap, on a slope through it, and mid-code above it
STAIRCASE = [("mid", 0)] + [(kind, position) for position in comparators.POSITIONS for kind in ("tap", "slope", "mid")]


def convert():
    run = bench.conditions()
    bench.source("schematic simulation, decisions at consecutive clocks")
    positions = comparators.POSITIONS
    mismatch = run.seed.isdigit() and int(run.seed) > 0
    if mismatch:
        # one clock on each tap, then the search, whose widened windows take two more steps each
        searched = positions.size * (1 + LEVEL_STEPS * LEVEL_TRIES + LEVEL_TRIES * (LEVEL_TRIES - 1))
        after = comparators.MODE_CLOCKS + searched
    else:
        after = comparators.MODE_CLOCKS + 1 + len(STAIRCASE) + 2
    planned = 1 + comparators.MODE_CLOCKS + CALIBRATION_LIMIT + STEADY_CLOCKS + after
    lead = core.lead(run)
    compiled = logic.compile_logic(run.folder)
    os.chdir(compiled.parent)
    trims = [logic.trim_node(position, bit) for position in positions for bit in range(7)]
    path = bench.deck(run, "convert whole core with its calibration logic", ["nevka_core"],
                      core.circuit(run, run.tap(16), trims) + logic.circuit(run, compiled))
    session = bench.transient_session(run, "convert", path)
    saved = core.saved_nodes() + [f"v(d{bit})" for bit in range(5)] + [f"v({trim})" for trim in trims]
    saved += ["v(cal_done)", "v(supply)", "i(vvdd)", "v(refp_source)", "i(vrefp)", "v(refn_source)", "i(vrefn)"]
    array = comparators.Array(run, session, planned, tap_nodes=core.tap, saved=saved)
    array.set_test_mode(False)
    started = time.process_time()
    source = bench.Input(session, run.tap(16), lead, core.SLOPE_TAIL)

    # reset released in step with CLK, then calibration by the logic in test mode
    # TM rises only after the first solution: with the logic in the circuit, KLU has solved it with TM low alone
    array.clocks.next()
    session.command(f"alter vrst_n dc={run.vdd}")
    array.set_test_mode(True)
    taps = array.taps()
    session.command(f"alter vcal_start dc={run.vdd}")
    first = array.clocks.edge + 1
    while session.value_at("v(cal_done)", array.clocks.next()) < run.vdd / 2:
        if array.clocks.edge - first >= CALIBRATION_LIMIT:
            raise measure.MeasurementError(f"CAL_DONE was still low {CALIBRATION_LIMIT} clocks after CAL_START")
    calibration_clocks = array.clocks.edge + 1 - first
    moment = array.clocks.read_time(array.clocks.edge)
    levels = np.array([session.value_at(f"v({trim})", moment) for trim in trims]).reshape(positions.size, 7) > run.vdd / 2
    codes = (levels * (1 << np.arange(7))).sum(axis=1)
    array.clocks.skip(STEADY_CLOCKS)
    in_test = core.held_differences(run, session, array.clocks, array.clocks.edge, positions)
    session.command("alter vcal_start dc=0")
    print(f"calibration by the logic: CAL_DONE high {calibration_clocks} clocks after CAL_START, trim codes "
          + " ".join(map(str, codes)), flush=True)

    array.set_test_mode(False)
    if mismatch:
        trimmed_levels(run, session, array, source, codes, in_test)
    else:
        staircase(run, session, array, source, taps, codes, in_test)
    seconds = time.process_time() - started
    clocks = array.clocks.edge + 1
    print(f"cpu: {seconds / clocks:.2f} s a clock of nevka_core, {clocks} clocks, {time.process_time():.0f} s in all, "
          f"peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


def staircase(run, session, array, source, taps, codes, in_test):
    """Missing codes, reversals, power, the shift between the modes and the aperture delay, on a rising staircase."""
    positions = comparators.POSITIONS
    # code 0 reaches below VREFN, so its sample is half an LSB under it
    mid_code = [run.vrefn + (code + 0.5) * run.lsb for code in range(32)]
    mid_code[0] = run.vrefn - 0.5 * run.lsb
    moment = array.clocks.next()
    edges = []
    for kind, position in STAIRCASE:
        if kind == "mid":
            source.move(moment, mid_code[position])
        else:
            source.move(moment, taps[position - 1], core.SLOPE if kind == "slope" else 0.0, array.clocks.edge_time(array.clocks.edge + 1))
        moment = array.clocks.next()
        edges.append(array.clocks.edge)
    source.move(moment, mid_code[-1])
    array.clocks.next()

    # held inputs on the taps and on the slopes
    on_tap = {position: edge for (kind, position), edge in zip(STAIRCASE, edges) if kind == "tap"}
    on_slope = {position: edge for (kind, position), edge in zip(STAIRCASE, edges) if kind == "slope"}
    flat = np.array([core.held_differences(run, session, array.clocks, on_tap[position], [position])[0] for position in positions])
    sloped = np.array([core.held_differences(run, session, array.clocks, on_slope[position], [position])[0] for position in positions])
    shifts = flat - in_test
    delays = (sloped - flat) / core.SLOPE

    # codes of the flat samples, each registered at the next edge
    counted = [edge for (kind, _), edge in zip(STAIRCASE, edges) if kind != "slope"]
    time_points = session.vector("time")
    reads = [array.clocks.read_time(edge + 1) for edge in counted]
    bits = [np.interp(reads, time_points, session.vector(f"v(d{bit})")) for bit in range(5)]
    output = measure.code_from_bits(bits, run.vdd / 2)
    first, last = array.clocks.edge_time(edges[0]), array.clocks.edge_time(edges[-1])
    power = measure.average_power(time_points, [(session.vector("v(supply)"), -session.vector("i(vvdd)")),
                                                (session.vector("v(refp_source)"), -session.vector("i(vrefp)")),
                                                (session.vector("v(refn_source)"), -session.vector("i(vrefn)"))],
                                  first, int(round((last - first) / run.period)), run.period)

    bench.figure("missing_codes", len(measure.missing_codes(output, 5)))
    bench.figure("reversals", measure.reversals(output, 5))
    bench.figure("power_mw", 1e3 * power)
    bench.figure("shift_mv", 1e3 * np.max(np.abs(shifts)))
    bench.figure("aperture_spread_ps", 1e12 * (delays.max() - delays.min()))
    with open(run.folder / "convert.csv", "w") as table:
        table.write("position,tap_v,code,shift_mv,aperture_delay_ps\n")
        for row in zip(positions, taps, codes, 1e3 * shifts, 1e12 * delays):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print("codes: " + " ".join(map(str, output)), flush=True)
    print("shift between test mode and conversion: " + " ".join(f"{position}: {1e3 * shift:+.3f} mV" for position, shift in zip(positions, shifts)), flush=True)
    print("aperture delay after the clock pin's edge: " + " ".join(f"{position}: {1e12 * delay:.1f} ps" for position, delay in zip(positions, delays)), flush=True)


def trimmed_levels(run, session, array, source, codes, in_test):
    """Each comparator's transition level in conversion with the logic's codes, on the one input through 50 ohm.

    A decision concerns the comparator whose level lies near the input, so each step takes one clock a
    comparator, in rising order, with the input moved in the tracking phase before its edge. A first pass
    with the input on each tap gives the held difference, whose change from test mode predicts the window.
    """
    if np.std(codes) < CODE_SPREAD_FLOOR:
        raise measure.MeasurementError(f"the calibrated codes spread by less than {CODE_SPREAD_FLOOR} code, so the comparators' mismatch draws are alike")
    positions = comparators.POSITIONS
    taps = array.taps()

    def decide(levels):
        above = np.zeros(levels.size, dtype=bool)
        moment = array.clocks.read_time(array.clocks.edge)
        for index in np.flatnonzero(np.isfinite(levels)):
            source.move(moment, levels[index])
            moment = array.clocks.next()
            above[index] = session.value_at(array.outputs[index], moment) > run.vdd / 2
        return above

    first = array.clocks.edge + 1
    decide(taps)
    on_tap = np.array([core.held_differences(run, session, array.clocks, first + index, [position])[0]
                       for index, position in enumerate(positions)])
    shifts = on_tap - in_test
    guess = taps - shifts + WINDOW_CENTRE
    trimmed = measure.search(decide, guess - LEVEL_WINDOW, guess + LEVEL_WINDOW, LEVEL_STEPS, LEVEL_TRIES, sparse=True)
    offsets = trimmed - taps
    bench.figure("core_residual_sigma_mv", 1e3 * measure.offset_sigma(trimmed, taps))
    bench.figure("core_dnl_lsb", measure.dnl(trimmed))
    with open(run.folder / "levels.csv", "w") as table:
        table.write("position,tap_v,code,shift_mv,level_v,offset_mv\n")
        for row in zip(positions, taps, codes, 1e3 * shifts, trimmed, 1e3 * offsets):
            table.write(",".join(f"{value:.7g}" for value in row) + "\n")
    print("shift between test mode and conversion: " + " ".join(f"{position}: {1e3 * shift:+.3f} mV" for position, shift in zip(positions, shifts)), flush=True)
    print("trimmed level minus tap in conversion: " + " ".join(f"{position}: {1e3 * offset:+.2f} mV"
                                                               for position, offset in zip(positions, offsets)), flush=True)


bench.main(convert)

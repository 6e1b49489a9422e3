import os
import resource
import time

import numpy as np

from nevka import array as comparators
from nevka import bench, core, logic, measure

STEADY_CLOCKS = 2
# clocks that the transient allows from CAL_START to CAL_DONE; the logic bench holds the count to its limit
CALIBRATION_LIMIT = 90


def convert():
    run = bench.conditions()
    bench.source("schematic simulation, decisions at consecutive clocks")
    positions = comparators.POSITIONS
    # code 0 reaches below VREFN, so its sample is half an LSB under it
    mid_code = [run.vrefn + (code + 0.5) * run.lsb for code in range(32)]
    mid_code[0] = run.vrefn - 0.5 * run.lsb
    # code 0 first, then for each tap: on the tap, on a slope through it, and mid-code above it
    staircase = [("mid", 0)] + [(kind, position) for position in positions for kind in ("tap", "slope", "mid")]
    planned = 1 + comparators.MODE_CLOCKS + CALIBRATION_LIMIT + STEADY_CLOCKS + comparators.MODE_CLOCKS + 1 + len(staircase) + 2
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

    # staircase in conversion
    array.set_test_mode(False)
    moment = array.clocks.next()
    edges = []
    for kind, position in staircase:
        if kind == "mid":
            source.move(moment, mid_code[position])
        else:
            source.move(moment, taps[position - 1], core.SLOPE if kind == "slope" else 0.0, array.clocks.edge_time(array.clocks.edge + 1))
        moment = array.clocks.next()
        edges.append(array.clocks.edge)
    source.move(moment, mid_code[-1])
    array.clocks.next()
    seconds = time.process_time() - started

    # held inputs on the taps and on the slopes
    on_tap = {position: edge for (kind, position), edge in zip(staircase, edges) if kind == "tap"}
    on_slope = {position: edge for (kind, position), edge in zip(staircase, edges) if kind == "slope"}
    flat = np.array([core.held_differences(run, session, array.clocks, on_tap[position], [position])[0] for position in positions])
    sloped = np.array([core.held_differences(run, session, array.clocks, on_slope[position], [position])[0] for position in positions])
    shifts = flat - in_test
    delays = (sloped - flat) / core.SLOPE

    # codes of the flat samples, each registered at the next edge
    counted = [edge for (kind, _), edge in zip(staircase, edges) if kind != "slope"]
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
    print(f"calibration by the logic: CAL_DONE high {calibration_clocks} clocks after CAL_START, trim codes "
          + " ".join(map(str, codes)), flush=True)
    print("shift between test mode and conversion: " + " ".join(f"{position}: {1e3 * shift:+.3f} mV" for position, shift in zip(positions, shifts)), flush=True)
    print("aperture delay after the clock pin's edge: " + " ".join(f"{position}: {1e12 * delay:.1f} ps" for position, delay in zip(positions, delays)), flush=True)
    clocks = array.clocks.edge + 1
    print(f"cpu: {seconds / clocks:.2f} s a clock of nevka_core, {clocks} clocks, {time.process_time():.0f} s in all, "
          f"peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


bench.main(convert)

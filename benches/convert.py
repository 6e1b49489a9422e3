import resource
import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

SLOPE = 0.2e9  # V/s: a -1 dBFS tone at 97.5 MHz crosses mid-scale at 0.218 V/ns
# the slope starts just after the move that sets it, because mid-range tracking at ss_cold takes several
# hundred ps to reach its steady lag, and ends shortly after the clock pin's rising edge
SLOPE_TAIL = 0.3e-9
STEADY_CLOCKS = 2


def place(position):
    """Slice and place within it of a comparator position."""
    return divmod(position - 1, 4)


def core_tap(position):
    slice_index, spot = place(position)
    return f"xcore.xslice{slice_index}.tap{spot + 1}" if spot < 3 else f"xcore.tap{4 * slice_index + 4}"


def comparator(position):
    slice_index, spot = place(position)
    return f"xcore.xslice{slice_index}.xc{spot}"


def circuit(run, first, lead):
    """The core, its input a staircase with real edges and, where asked, a slope through one sampling edge."""
    lines = bench.supplies(run) + bench.clock(run, run.period / 2)
    lines += bench.input_source(first, lead, SLOPE_TAIL)
    lines += bench.logic_line("tm", "tm", 0)
    trims, outputs = [], " ".join(f"t{position}" for position in comparators.POSITIONS)
    for position in comparators.POSITIONS:
        for bit in range(7):
            lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
            trims.append(f"trim{position}_{bit}")
    lines.append(f"Xcore vin vrefp vrefn clk tm {' '.join(trims)} {outputs} d0 d1 d2 d3 d4 supply 0 nevka_core")
    return lines


def held_differences(run, session, clocks, edge, positions):
    """Differential input held by each comparator just before its tail turns on at one sampling edge."""
    points = session.vector("time")
    held = []
    for position in positions:
        phase = session.vector(f"v(xcore.phe{place(position)[0]})")
        evaluate = measure.crossing(points, phase, run.vdd / 2, clocks.edge_time(edge), rising=True) - 10e-12
        node = comparator(position)
        held.append(session.value_at(f"v({node}.inp)", evaluate) - session.value_at(f"v({node}.inn)", evaluate))
    return np.array(held)


def convert():
    run = bench.conditions()
    bench.source("schematic simulation, decisions at consecutive clocks")
    positions = comparators.POSITIONS
    # code 0 reaches below VREFN, so its sample is half an LSB under it
    mid_code = [run.vrefn + (code + 0.5) * run.lsb for code in range(32)]
    mid_code[0] = run.vrefn - 0.5 * run.lsb
    # code 0 first, then for each tap: on the tap, on a slope through it, and mid-code above it
    staircase = [("mid", 0)] + [(kind, position) for position in positions for kind in ("tap", "slope", "mid")]
    planned = comparators.WARM_CLOCKS + 7 + STEADY_CLOCKS + comparators.MODE_CLOCKS + 1 + len(staircase) + 2
    lead = (1 - bench.READ) * run.period - 0.1e-9
    path = bench.deck(run, "convert whole core", ["nevka_core"], circuit(run, run.tap(16), lead))
    session = bench.transient_session(run, "convert", path)
    saved = [f"v({comparator(position)}.{side})" for position in positions for side in ("inp", "inn")]
    saved += [f"v(xcore.phe{index})" for index in range(8)] + [f"v(d{bit})" for bit in range(5)]
    saved += ["v(supply)", "i(vvdd)", "v(refp_source)", "i(vrefp)", "v(refn_source)", "i(vrefn)"]
    array = comparators.Array(run, session, planned, tap_nodes=core_tap, saved=saved)
    array.set_test_mode(True)
    started = time.process_time()
    source = bench.Input(session, run.tap(16), lead, SLOPE_TAIL)
    array.set_codes(np.full(positions.size, 64))
    array.clocks.skip(comparators.WARM_CLOCKS)
    taps = array.taps()

    # calibration in test mode, then the held inputs it leaves
    codes = comparators.calibrate(array)
    array.clocks.skip(STEADY_CLOCKS)
    in_test = held_differences(run, session, array.clocks, array.clocks.edge, positions)

    # staircase in conversion
    array.set_test_mode(False)
    moment = array.clocks.next()
    edges = []
    for kind, position in staircase:
        if kind == "mid":
            source.move(moment, mid_code[position])
        else:
            source.move(moment, taps[position - 1], SLOPE if kind == "slope" else 0.0, array.clocks.edge_time(array.clocks.edge + 1))
        moment = array.clocks.next()
        edges.append(array.clocks.edge)
    source.move(moment, mid_code[-1])
    array.clocks.next()
    seconds = time.process_time() - started

    # held inputs on the taps and on the slopes
    on_tap = {position: edge for (kind, position), edge in zip(staircase, edges) if kind == "tap"}
    on_slope = {position: edge for (kind, position), edge in zip(staircase, edges) if kind == "slope"}
    flat = np.array([held_differences(run, session, array.clocks, on_tap[position], [position])[0] for position in positions])
    sloped = np.array([held_differences(run, session, array.clocks, on_slope[position], [position])[0] for position in positions])
    shifts = flat - in_test
    delays = (sloped - flat) / SLOPE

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
    print("calibrated trim codes: " + " ".join(map(str, codes)), flush=True)
    print("shift between test mode and conversion: " + " ".join(f"{position}: {1e3 * shift:+.3f} mV" for position, shift in zip(positions, shifts)), flush=True)
    print("aperture delay after the clock pin's edge: " + " ".join(f"{position}: {1e12 * delay:.1f} ps" for position, delay in zip(positions, delays)), flush=True)
    clocks = array.clocks.edge + 1
    print(f"cpu: {seconds / clocks:.2f} s a clock of nevka_core, {clocks} clocks, {time.process_time():.0f} s in all, "
          f"peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


bench.main(convert)

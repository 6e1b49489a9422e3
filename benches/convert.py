import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

SHIFT_POSITIONS = (1, 16, 31)
SAMPLES_PER_CODE = 2
POWER_PERIODS = 20


def core_tap(position):
    slice_index, place = divmod(position - 1, 4)
    return f"xcore.xslice{slice_index}.tap{place + 1}" if place < 3 else f"xcore.tap{4 * slice_index + 4}"


def held_input(position):
    slice_index, place = divmod(position - 1, 4)
    return f"xcore.xslice{slice_index}.xc{place}"


def circuit(run, slope):
    lines = bench.supplies(run) + bench.clock(run, run.period / 2)
    lines += [f"Vhold hold 0 dc {run.tap(16)}", "Venable enable 0 dc 0",
              f"Bin in_source 0 v = v(hold) + v(enable) * {slope:.6g} * time",
              f"Rin in_source vin {bench.INPUT_OHMS}"]
    lines += bench.logic_line("tm", "tm", 0)
    trims, outputs = [], " ".join(f"t{position}" for position in comparators.POSITIONS)
    for position in comparators.POSITIONS:
        for bit in range(7):
            lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
            trims.append(f"trim{position}_{bit}")
    lines.append(f"Xcore vin vrefp vrefn clk tm {' '.join(trims)} {outputs} d0 d1 d2 d3 d4 supply 0 nevka_core")
    return lines


def held_differences(array, positions):
    """Differential input held by each comparator at the first sample, just before its tail turns on."""
    run, session = array.run, array.session
    nodes = [held_input(position) for position in positions]
    places = sorted({(position - 1) // 4 for position in positions})
    session.command("save " + " ".join(f"v({node}.inp) v({node}.inn)" for node in nodes) + " " + " ".join(f"v(xcore.phe{place})" for place in places))
    session.tran(comparators.FINE_STEP, 1.25 * run.period)
    points = session.vector("time")
    held = []
    for position, node in zip(positions, nodes):
        phase = session.vector(f"v(xcore.phe{(position - 1) // 4})")
        evaluate = measure.crossing(points, phase, run.vdd / 2, 0.5 * run.period, rising=True) - 10e-12
        held.append(session.value_at(f"v({node}.inp)", evaluate) - session.value_at(f"v({node}.inn)", evaluate))
    session.command("save " + " ".join(array.saved))
    return np.array(held)


def convert():
    run = bench.conditions()
    bench.source("schematic simulation")
    first = run.vrefn - 1.25 * run.lsb
    clocks = int(np.ceil((run.vrefp - run.vrefn + 2.5 * run.lsb) / run.lsb * SAMPLES_PER_CODE)) + 1
    slope = run.lsb / SAMPLES_PER_CODE / run.period
    path = bench.deck(run, "convert whole core", ["nevka_core"], circuit(run, slope))
    session = bench.session(run, "convert")
    session.load(path)
    # klu takes the core's operating point in about a quarter of the time of the default solver
    session.command("option klu")
    array = comparators.Array(run, session, tap_nodes=core_tap)
    taps = array.taps()

    # calibration in test mode
    codes = comparators.calibrate(array)

    # shift between test mode and conversion
    array.set_test_mode(True)
    in_test = held_differences(array, SHIFT_POSITIONS)
    array.set_test_mode(False)
    shifts = []
    for index, position in enumerate(SHIFT_POSITIONS):
        session.command(f"alter vhold dc={taps[position - 1]:.9g}")
        shifts.append(held_differences(array, [position])[0] - in_test[index])

    # rising ramp, its first counted sample at the second edge
    session.command(f"alter vhold dc={first - 1.5 * run.period * slope:.9g}")
    session.command("alter venable dc=1")
    session.command("save " + " ".join(f"v(d{bit})" for bit in range(5)) + " v(supply) i(vvdd) v(refp_source) i(vrefp) v(refn_source) i(vrefn)")
    stop = (clocks + 2.5) * run.period
    started = time.process_time()
    session.tran(comparators.COARSE_STEP, stop)
    ramp_seconds = time.process_time() - started
    time_points = session.vector("time")
    # the sample of edge n is registered at edge n+1 and read 0.6 periods later
    reads = (np.arange(clocks) + 2.5 + 0.6) * run.period
    reads = reads[reads < stop]
    bits = [np.interp(reads, time_points, session.vector(f"v(d{bit})")) for bit in range(5)]
    output = measure.code_from_bits(bits, run.vdd / 2)
    power = measure.average_power(time_points, [(session.vector("v(supply)"), -session.vector("i(vvdd)")),
                                         (session.vector("v(refp_source)"), -session.vector("i(vrefp)")),
                                         (session.vector("v(refn_source)"), -session.vector("i(vrefn)"))],
                                  2.5 * run.period, POWER_PERIODS, run.period)

    bench.figure("missing_codes", len(measure.missing_codes(output, 5)))
    bench.figure("reversals", measure.reversals(output, 5))
    bench.figure("power_mw", 1e3 * power)
    bench.figure("shift_mv", 1e3 * max(abs(shift) for shift in shifts))
    with open(run.folder / "convert.csv", "w") as table:
        table.write("sample,code\n")
        table.writelines(f"{index},{code}\n" for index, code in enumerate(output))
    print("codes: " + " ".join(map(str, output)), flush=True)
    print("calibrated trim codes: " + " ".join(map(str, codes)), flush=True)
    print(f"cpu: {ramp_seconds / (stop / run.period):.1f} s a clock of nevka_core, {time.process_time():.0f} s in all", flush=True)
    print("shift at positions " + ", ".join(f"{position}: {1e3 * shift:+.3f} mV" for position, shift in zip(SHIFT_POSITIONS, shifts)), flush=True)


bench.main(convert)

import time

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

SLOPE = 0.2e9  # V/s: a -1 dBFS tone at 97.5 MHz crosses mid-scale at 0.218 V/ns
OVERDRIVE = 2e-3
WINDOW = 1e-9
# phase pin charge of one slice over a full swing at the typical corner, standing in for the seven others
OTHER_SLICE_F = {"phs": 43e-15, "phsb": 143e-15, "phe": 37e-15}


def circuit(run, place, low, high):
    """The slice in its place on the array's phase lines, the other seven slices as their gate loads."""
    lines = bench.supplies(run) + bench.clock(run, run.period / 2)
    lines += [f"Vlow low_source 0 dc {low}", f"Rlow low_source vlo {bench.REFERENCE_OHMS}",
              f"Vhigh high_source 0 dc {high}", f"Rhigh high_source vhi {bench.REFERENCE_OHMS}"]
    lines += ["Vhold hold 0 dc 0", "Vslope slope 0 dc 0", "Vjump jump 0 dc 0",
              # the slope runs through the first sampling edge, the step sits between the first two
              f"Bin in_source 0 v = v(hold) + v(slope) * min(max(time - {0.5 * run.period:.6g}, {-WINDOW:g}), {WINDOW:g})"
              f" + v(jump) * tanh((time - {run.period:.6g}) / 100p)",
              f"Rin in_source vin {bench.INPUT_OHMS}", "Cwbus vin 0 3p"]
    lines += ["Xclock clk phs phsb phe ckr supply 0 nevka_clkdrv", "Cwckr ckr 0 150f"]
    for phase in ("phs", "phsb", "phe"):
        for segment in range(8):
            before = phase if segment in (3, 4) else f"{phase}{segment + 1 if segment < 3 else segment - 1}"
            lines += [f"Rw{phase}{segment} {before} {phase}{segment} 1.3", f"Cw{phase}{segment} {phase}{segment} 0 16f"]
            if segment != place:
                lines.append(f"Cwslice{phase}{segment} {phase}{segment} 0 {OTHER_SLICE_F[phase]:g}")
    lines += bench.logic_line("tm", "tm", 0)
    trims = []
    for position in range(4):
        for bit in range(7):
            lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
            trims.append(f"trim{position}_{bit}")
    phases = f"phs{place} phsb{place} phe{place}"
    lines.append(f"Xslice vin vlo vhi {phases} {phases} tm {' '.join(trims)} t0 t1 t2 t3 supply 0 nevka_slice")

    # encoder input gates on the slice outputs, the rest of the thermometer held
    first = 4 * place + 1

    def thermometer(position):
        if first <= position < first + 4:
            return f"t{position - first}"
        return "supply" if position < first else "0"

    for position in range(max(first - 1, 1), min(first + 5, 32)):
        inputs = " ".join(thermometer(index) for index in (position - 1, position + 1, position))
        lines += [f"Xmajority{position} {inputs} ub{position} supply 0 nevka_minority3", f"Cwub{position} ub{position} 0 2f"]
    for position in range(4):
        lines.append(f"Cwlogic{position} t{position} 0 4f")
    return lines


class Slice:
    def __init__(self, run, session, place):
        self.run, self.session, self.place = run, session, place
        self.codes = [0] * 4
        self.runs = 0

    def set_code(self, position, code):
        for bit in range(7):
            self.session.command(f"alter vtrim{position}_{bit} dc={self.run.vdd if code >> bit & 1 else 0}")
        self.codes[position] = code

    def decide(self, position, level, slope=0.0, fine=True):
        self.session.command(f"alter vhold dc={level:.9g}")
        self.session.command(f"alter vslope dc={slope:g}")
        self.session.command("alter vjump dc=0")
        read = 1.25 * self.run.period
        self.session.command(f"save v(t{position})")
        self.session.tran(comparators.FINE_STEP if fine else comparators.COARSE_STEP, read)
        self.runs += 1
        return self.session.value_at(f"v(t{position})", read) > self.run.vdd / 2

    def level(self, position, code, around, span, steps=13, slope=0.0, fine=True):
        self.set_code(position, code)
        found = measure.bisect(lambda levels: np.array([self.decide(position, levels[0], slope, fine)]),
                               [around - span], [around + span], steps)
        return float(found[0])

    def decision_time(self, position, level):
        """PHE rising to the SR output, the input stepping across the level between the two samples."""
        times = []
        for sign in (1, -1):
            self.session.command(f"alter vhold dc={level:.9g}")
            self.session.command("alter vslope dc=0")
            self.session.command(f"alter vjump dc={sign * OVERDRIVE:g}")
            self.session.command(f"save v(t{position}) v(phe{self.place})")
            self.session.tran(5e-12, 2.25 * self.run.period)
            self.runs += 1
            time = self.session.vector("time")
            start = measure.crossing(time, self.session.vector(f"v(phe{self.place})"), self.run.vdd / 2, 1.5 * self.run.period, rising=True)
            end = measure.crossing(time, self.session.vector(f"v(t{position})"), self.run.vdd / 2, start, rising=sign > 0)
            if end > 2 * self.run.period:
                raise measure.MeasurementError(f"the decision at {sign * OVERDRIVE * 1e3:+g} mV came after the evaluate phase")
            held = self.session.value_at(f"v(t{position})", 2.25 * self.run.period) / self.run.vdd
            if held < 0.9 if sign > 0 else held > 0.1:
                raise measure.MeasurementError(f"the decision at {sign * OVERDRIVE * 1e3:+g} mV was not held through reset")
            times.append(end - start)
        self.session.command("alter vjump dc=0")
        return max(times)


def slice_bench():
    run = bench.conditions()
    bench.source("schematic simulation")
    lsb = run.lsb
    ends = {"bottom": (0, run.vrefn, run.vrefn + 4 * lsb, range(4), 0),
            "middle": (2, run.vrefn + 8 * lsb, run.vrefn + 12 * lsb, range(4), None),
            "top": (7, run.vrefp - 4 * lsb, run.vrefp, range(3), 2)}
    figures, apertures = {}, []
    session = bench.session(run, "slice")
    for end, (place, low, high, positions, measured) in ends.items():
        path = bench.deck(run, f"slice_{end} slice at the {end} of the range", ["nevka_slice"], circuit(run, place, low, high))
        if end != "bottom":
            session.command("remcirc")
        session.load(path)
        unit = Slice(run, session, place)
        for position in range(4):
            unit.set_code(position, 64)
        session.command("op")
        taps = [session.vector(f"v(xslice.tap{position + 1})")[0] for position in range(3)] + [high]
        middles = {position: unit.level(position, 64, taps[position], 0.032, steps=9) for position in positions}

        # aperture delay from the level shift on a steep slope
        for position in positions:
            moved = unit.level(position, 64, middles[position], 0.08, steps=10, slope=SLOPE)
            apertures.append((end, position, (middles[position] - moved) / SLOPE))

        if measured is None:
            print(f"{end}: {unit.runs} runs", flush=True)
            continue

        # trim of the end tap
        # the windows reach past the code-64 level, so a trim that does not move is measured, not lost
        lowest = unit.level(measured, 0, middles[measured] - 0.115, 0.135, steps=9, fine=False)
        highest = unit.level(measured, 127, middles[measured] + 0.115, 0.135, steps=9, fine=False)
        if end == "top":
            below = unit.level(measured, 63, middles[measured] - 0.001, 0.005, steps=8)
            figures["step_mv"] = 1e3 * measure.trim_step([lowest], [below], [middles[measured]], [highest])[0]
        else:
            figures["range_mv"] = 1e3 * measure.trim_range([lowest], [middles[measured]], [highest])[0]
            trip = unit.level(measured, 127, highest, 0.001, steps=6)
            figures["tdec_ns"] = 1e9 * unit.decision_time(measured, trip)
        unit.set_code(measured, 64)
        print(f"{end}: {unit.runs} runs", flush=True)

    delays = [delay for _, _, delay in apertures]
    figures["aperture_spread_ps"] = 1e12 * (max(delays) - min(delays))
    for name, value in figures.items():
        bench.figure(name, value)
    for end, position, delay in apertures:
        first = {"bottom": 1, "middle": 9, "top": 29}[end]
        print(f"aperture delay at position {first + position}: {1e12 * delay:.1f} ps", flush=True)
    print(f"cpu: {time.process_time():.0f} s", flush=True)


bench.main(slice_bench)

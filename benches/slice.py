import resource
import time

import numpy as np

from nevka import bench, measure

OVERDRIVE = 2e-3
STEEPEST = 3e-3  # largest trim step a code, for the windows of the end codes
# the seven other slices: charge into each phase pin of the drawn slice on its rising edge, over VDD, at tt with
# the phases in their conversion order; most of it is the phase lines' coupling to each other
OTHER_SLICE_F = {"phs": 215e-15, "phsb": 221e-15, "phe": 169e-15}
# the bank's carries at the top tap: from code c - 1 to c, where a bit turns on and every bit below it turns off
CARRIES = (2, 4, 8, 16, 32, 48, 64, 80, 96, 112)
MOST_CLOCKS = 240


def circuit(run, place, low, high):
    """The slice in its place on the array's phase lines, the other seven slices as their gate loads."""
    lines = bench.supplies(run) + bench.clock(run, run.period / 2)
    lines += [f"Vlow low_source 0 dc {low}", f"Rlow low_source vlo {bench.REFERENCE_OHMS}",
              f"Vhigh high_source 0 dc {high}", f"Rhigh high_source vhi {bench.REFERENCE_OHMS}"]
    lines += bench.input_source((low + high) / 2, 0, 0) + ["Cwbus vin 0 3p"]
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
    """One slice deciding at consecutive clocks, its input moved in the tracking phase before each edge."""

    def __init__(self, run, session, place, level):
        self.run, self.session, self.place = run, session, place
        session.command(f"save v(t0) v(t1) v(t2) v(t3) v(phe{place}) v(xslice.tap1) v(xslice.tap2) v(xslice.tap3)")
        self.clocks = bench.Clocks(run, session, MOST_CLOCKS)
        self.input = bench.Input(session, level)
        self.moment = 0.0
        for position in range(4):
            self.set_code(position, 64)

    def set_code(self, position, code):
        for bit in range(7):
            self.session.command(f"alter vtrim{position}_{bit} dc={self.run.vdd if code >> bit & 1 else 0}")

    def taps(self):
        """Taps as the comparators load them, at the last reading moment."""
        return [self.session.value_at(f"v(xslice.tap{position + 1})", self.moment) for position in range(3)]

    def decide(self, position, level):
        self.input.move(self.moment, level)
        self.moment = self.clocks.next()
        return self.session.value_at(f"v(t{position})", self.moment) > self.run.vdd / 2

    def level(self, position, code, low, high, steps):
        self.set_code(position, code)
        return float(measure.search(lambda levels: np.array([self.decide(position, levels[0])]), [low], [high], steps)[0])

    def decision_time(self, position, level):
        """PHE rising to the SR output, the input stepping across the level between the two samples."""
        times = []
        for sign in (1, -1):
            self.decide(position, level - sign * OVERDRIVE)
            self.decide(position, level + sign * OVERDRIVE)
            edge = self.clocks.edge_time(self.clocks.edge)
            points = self.session.vector("time")
            start = measure.crossing(points, self.session.vector(f"v(phe{self.place})"), self.run.vdd / 2, edge, rising=True)
            end = measure.crossing(points, self.session.vector(f"v(t{position})"), self.run.vdd / 2, start, rising=sign > 0)
            if end > edge + self.run.period / 2:
                raise measure.MeasurementError(f"the decision at {sign * OVERDRIVE * 1e3:+g} mV came after the evaluate phase")
            held = self.session.value_at(f"v(t{position})", self.moment) / self.run.vdd
            if held < 0.9 if sign > 0 else held > 0.1:
                raise measure.MeasurementError(f"the decision at {sign * OVERDRIVE * 1e3:+g} mV was not held through reset")
            times.append(end - start)
        return max(times)

    def carry_steps(self, position, lowest, highest, middle, below):
        """Level at each carry's upper code less that at its lower code, each level in a window from the mean step."""
        mean_step = (highest - lowest) / 127
        steps = {}
        for code in CARRIES:
            if code == 64:
                steps[code] = middle - below
                continue
            predicted = lowest + (code - 1) * mean_step
            under = self.level(position, code - 1, predicted - 0.006, predicted + 0.006, 9)
            steps[code] = self.level(position, code, under - 0.0015, under + 0.0045, 8) - under
        return steps

    def trim_ends(self, position, middle):
        lowest = self.level(position, 0, middle - 0.001 - 64 * STEEPEST, middle + 0.001, 9)
        highest = self.level(position, 127, middle - 0.001, middle + 0.001 + 63 * STEEPEST, 9)
        return lowest, highest


def slice_bench():
    run = bench.conditions()
    netlist = {"extracted": "extracted slice (capacitance only)", "schematic": "schematic of the slice without its wire estimates",
               None: "schematic simulation"}[bench.view("nevka_slice")]
    bench.source(f"{netlist}, decisions at consecutive clocks")
    lsb = run.lsb
    figures = {}
    session = None
    started = time.process_time()
    clocks = 0
    for end, place, low, high, position in (("bottom", 0, run.vrefn, run.vrefn + 4 * lsb, 0), ("top", 7, run.vrefp - 4 * lsb, run.vrefp, 2)):
        path = bench.deck(run, f"slice_{end} slice at the {end} of the range", ["nevka_slice"], circuit(run, place, low, high))
        if session is None:
            session = bench.session(run, "slice")
        bench.load(session, path, large=False)
        unit = Slice(run, session, place, (low + high) / 2)
        unit.moment = unit.clocks.next()
        unit.moment = unit.clocks.next()
        tap = (unit.taps() + [high])[position]
        middle = unit.level(position, 64, tap - 0.032, tap + 0.032, 9)
        lowest, highest = unit.trim_ends(position, middle)
        print(f"{end} tap {tap * 1e3:.2f} mV: levels {lowest * 1e3:.2f}, {middle * 1e3:.2f} and {highest * 1e3:.2f} mV "
              f"at codes 0, 64 and 127", flush=True)
        if end == "bottom":
            figures["range_mv"] = 1e3 * measure.trim_range([lowest], [middle], [highest])[0]
            trip = unit.level(position, 127, highest - 0.001, highest + 0.001, 6)
            figures["tdec_ns"] = 1e9 * unit.decision_time(position, trip)
        else:
            unit.set_code(position, 64)
            fine = unit.level(position, 64, middle - 0.0002, middle + 0.0002, 5)
            mean_step = (highest - lowest) / 127
            below = unit.level(position, 63, fine - mean_step - 0.003, fine - mean_step + 0.003, 8)
            figures["step_mv"] = 1e3 * measure.trim_step([lowest], [below], [fine], [highest])[0]
            steps = unit.carry_steps(position, lowest, highest, fine, below)
            print("top tap steps across the carries: " + ", ".join(f"{code - 1} to {code} {step * 1e3:.2f} mV" for code, step in steps.items()),
                  flush=True)
            figures["carry_step_mv"] = 1e3 * max(steps.values())
        clocks += unit.clocks.edge + 1
        print(f"{end}: {unit.clocks.edge + 1} clocks", flush=True)

    for name, value in figures.items():
        bench.figure(name, value)
    print(f"cpu: {(time.process_time() - started) / clocks:.2f} s a clock of the slice, {clocks} clocks, {time.process_time():.0f} s in all, "
          f"peak memory {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB", flush=True)


bench.main(slice_bench)

"""The 31 comparators on one ladder, each with its own input source, deciding at consecutive clocks."""

import numpy as np

from nevka import bench, measure

POSITIONS = np.arange(1, 32)
WARM_CLOCKS = 2
# TM reaches every sampler through a flip-flop's 2 kohm, so a change of mode waits this many clocks
MODE_CLOCKS = 3


def circuit(run, positions=POSITIONS):
    """Every comparator keeps its own 50 ohm input so that its transition level can be searched alone."""
    lines = bench.supplies(run) + bench.clock(run, run.period / 2) + bench.ladder()
    lines += ["Xclock clk phs phsb phe ckr supply 0 nevka_clkdrv", "Cwckr ckr 0 150f"]
    lines += bench.logic_line("tm", "tm", 0)
    for position in positions:
        lines += [f"Vin{position} in{position}_source 0 dc {run.tap(position)}", f"Rin{position} in{position}_source in{position} {bench.INPUT_OHMS}"]
        trims = " ".join(f"trim{position}_{bit}" for bit in range(7))
        lines.append(f"Xc{position} in{position} tap{position} phs phsb phe tm {trims} t{position} tb{position} supply 0 nevka_comparator")
        lines.append(f"Cwt{position} t{position} 0 15f")
        for bit in range(7):
            lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
    return lines


class Array:
    """Decisions of the array at consecutive clocks of one transient, so each follows the one before it."""

    def __init__(self, run, session, most_clocks, positions=POSITIONS, outputs="t{}", tap_nodes="tap{}".format, saved=(),
                 max_step=bench.MAX_STEP, save=True):
        self.run, self.session, self.positions = run, session, np.asarray(positions)
        self.codes = np.full(self.positions.size, -1)
        self.inputs = np.full(self.positions.size, np.nan)
        self.test_mode = None
        self.decisions = 0
        self.outputs = [f"v({outputs.format(position)})" for position in self.positions]
        self.tap_names = [f"v({tap_nodes(position)})" for position in self.positions]
        # ngspice cuts long command lines, so the nodes are saved a few at a time
        names = self.outputs + self.tap_names + list(saved)
        for first in range(0, len(names) if save else 0, 16):
            session.command("save " + " ".join(names[first:first + 16]))
        self.clocks = bench.Clocks(run, session, most_clocks, max_step)

    def taps(self):
        """Tap voltages as the comparators load them, at the last reading moment.

        An operating point of its own is avoided: with the latches' two stable states it can take minutes.
        """
        if not self.clocks.transient.started:
            raise measure.MeasurementError("the taps are read once the array has run some clocks")
        moment = self.clocks.read_time(self.clocks.edge)
        return np.array([self.session.value_at(name, moment) for name in self.tap_names])

    def set_codes(self, codes):
        codes = np.asarray(codes, dtype=int)
        if codes.shape != self.positions.shape or codes.min() < 0 or codes.max() > 127:
            raise measure.MeasurementError("a trim code a comparator, 0 to 127")
        for index in np.flatnonzero(codes != self.codes):
            for bit in range(7):
                if self.codes[index] < 0 or (codes[index] ^ self.codes[index]) >> bit & 1:
                    level = self.run.vdd if codes[index] >> bit & 1 else 0
                    self.session.command(f"alter vtrim{self.positions[index]}_{bit} dc={level}")
        self.codes = codes.copy()

    def set_test_mode(self, on):
        if on != self.test_mode:
            self.session.command(f"alter vtm dc={self.run.vdd if on else 0}")
            self.test_mode = on
            if self.clocks.edge >= 0:
                self.clocks.skip(MODE_CLOCKS)

    def set_inputs(self, levels):
        levels = np.asarray(levels, dtype=float)
        for index in np.flatnonzero(levels != self.inputs):
            self.session.command(f"alter vin{self.positions[index]} dc={levels[index]:.9g}")
        self.inputs = levels.copy()

    def decide(self):
        """True where the comparator read 1 at the next sampling edge."""
        moment = self.clocks.next()
        self.decisions += 1
        return np.array([self.session.value_at(name, moment) for name in self.outputs]) > self.run.vdd / 2

    def decide_inputs(self, levels):
        self.set_inputs(levels)
        return self.decide()


class Recorded:
    """Decisions of an array together with the edge and inputs that made them, in order."""

    def __init__(self, array):
        self.array, self.edges, self.inputs, self.decisions = array, [], [], []

    def __call__(self, levels):
        above = self.array.decide_inputs(levels)
        self.edges.append(self.array.clocks.edge)
        self.inputs.append(np.array(levels))
        self.decisions.append(above)
        return above


def calibrate(array):
    """The controller's search: seven steps from the MSB with both inputs on the tap, a bit kept on a 1.

    The controller takes the majority of eight decisions a step. The transient has no noise, so one
    decision stands for them. Each code is set in the tracking phase before its sampling edge, about
    2 ns ahead, so the two decisions that the controller discards after a code change are not simulated.
    """
    array.set_test_mode(True)
    codes = np.zeros(array.positions.size, dtype=int)
    for bit in range(6, -1, -1):
        trial = codes | 1 << bit
        array.set_codes(trial)
        codes = np.where(array.decide(), trial, codes)
    return codes


def level_at(array, codes, low, high, steps):
    array.set_test_mode(False)
    array.set_codes(codes)
    return measure.search(array.decide_inputs, low, high, steps)

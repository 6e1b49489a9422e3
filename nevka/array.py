"""The 31 comparators on one ladder, each with its own input source, decided a code at a time."""

import numpy as np

from nevka import bench, measure

POSITIONS = np.arange(1, 32)
FINE_STEP = 20e-12
COARSE_STEP = 50e-12


def circuit(run):
    """Every comparator keeps its own 50 ohm input so that its transition level can be searched alone."""
    lines = bench.supplies(run) + bench.clock(run, run.period / 2) + bench.ladder()
    lines += ["Xclock clk phs phsb phe ckr supply 0 nevka_clkdrv", "Cwckr ckr 0 150f"]
    lines += bench.logic_line("tm", "tm", 0)
    for position in POSITIONS:
        lines += [f"Vin{position} in{position}_source 0 dc {run.tap(position)}", f"Rin{position} in{position}_source in{position} {bench.INPUT_OHMS}"]
        trims = " ".join(f"trim{position}_{bit}" for bit in range(7))
        lines.append(f"Xc{position} in{position} tap{position} phs phsb phe tm {trims} t{position} tb{position} supply 0 nevka_comparator")
        lines.append(f"Cwt{position} t{position} 0 15f")
        for bit in range(7):
            lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
    return lines


class Array:
    """Decisions of the array, each the first sample of a run started from the operating point."""

    def __init__(self, run, session, outputs="t{}", tap_nodes="tap{}".format):
        self.run, self.session, self.tap_nodes = run, session, tap_nodes
        self.codes = np.full(POSITIONS.size, -1)
        self.inputs = np.full(POSITIONS.size, np.nan)
        self.test_mode = None
        self.decisions = 0
        self.saved = [f"v({outputs.format(position)})" for position in POSITIONS]
        session.command("save " + " ".join(self.saved))

    def taps(self):
        names = [f"v({self.tap_nodes(position)})" for position in POSITIONS]
        self.session.command("delete all")
        self.session.command("save " + " ".join(names))
        self.session.command("op")
        taps = np.array([self.session.vector(name)[0] for name in names])
        self.session.command("delete all")
        self.session.command("save " + " ".join(self.saved))
        return taps

    def set_codes(self, codes):
        codes = np.asarray(codes, dtype=int)
        if codes.shape != POSITIONS.shape or codes.min() < 0 or codes.max() > 127:
            raise measure.MeasurementError("a trim code a comparator, 0 to 127")
        for index in np.flatnonzero(codes != self.codes):
            for bit in range(7):
                level = self.run.vdd if codes[index] >> bit & 1 else 0
                self.session.command(f"alter vtrim{POSITIONS[index]}_{bit} dc={level}")
        self.codes = codes.copy()

    def set_test_mode(self, on):
        if on != self.test_mode:
            self.session.command(f"alter vtm dc={self.run.vdd if on else 0}")
            self.test_mode = on

    def set_inputs(self, levels):
        for index in np.flatnonzero(levels != self.inputs):
            self.session.command(f"alter vin{POSITIONS[index]} dc={levels[index]:.9g}")
        self.inputs = np.array(levels, dtype=float)

    def decide(self, fine=True):
        """True where the comparator read 1.

        The largest time step sets how well a small overdrive is resolved: 20 ps stays within about 0.04 mV
        of a 10 ps run, 50 ps within about 0.2 mV, and 100 ps can flip a decision several mV from the level.
        """
        read = 1.25 * self.run.period
        self.session.tran(FINE_STEP if fine else COARSE_STEP, read)
        self.decisions += 1
        return np.array([self.session.value_at(name, read) for name in self.saved]) > self.run.vdd / 2

    def decide_inputs(self, levels, fine=True):
        self.set_inputs(levels)
        return self.decide(fine)


def calibrate(array):
    """The controller's search: seven steps from the MSB with both inputs on the tap, a bit kept on a 1.

    The controller takes the majority of eight decisions a step. The transient has no noise, so one
    decision stands for them. Each run starts from the operating point with the new code already on the
    trim lines, so the two decisions that follow a code change are not there to discard.
    """
    array.set_test_mode(True)
    codes = np.zeros(POSITIONS.size, dtype=int)
    for bit in range(6, -1, -1):
        trial = codes | 1 << bit
        array.set_codes(trial)
        codes = np.where(array.decide(), trial, codes)
    array.set_test_mode(False)
    return codes


def level_at(array, codes, low, high, steps, fine=True):
    array.set_test_mode(False)
    array.set_codes(codes)
    return measure.bisect(lambda levels: array.decide_inputs(levels, fine), low, high, steps)

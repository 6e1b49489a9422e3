"""The controller's trim search in test mode."""

import numpy as np

from model import trim

DECISIONS = 8
MAJORITY = 5


def calibrate(offsets, steps, decide, decisions=DECISIONS, majority=MAJORITY):
    """Trim codes after seven bisection steps from the MSB.

    offsets are the test-mode levels minus taps at the reset code. decide(overdrive) returns one
    decision per comparator for the input minus the level, and with both inputs on the tap a 1
    means the level lies below the tap, so the trial bit is kept on a majority of ones.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.zeros(offsets.shape, dtype=int)
    for bit in reversed(range(trim.BITS)):
        trial = codes | (1 << bit)
        overdrive = -trim.offset(offsets, steps, trial)
        ones = np.zeros(offsets.shape, dtype=int)
        for _ in range(decisions):
            ones += np.asarray(decide(overdrive), dtype=bool)
        codes = np.where(ones >= majority, trial, codes)
    return codes

"""The load-capacitance trim: offset per code step and transition level at a code."""

import numpy as np

BITS = 7
CODES = 2 ** BITS
RESET_CODE = 64


def step(veff, unit_cap, load_cap):
    """Level change per code, from dVoff = (Veff/2)(dCL/CL) with dCL = 2 Cu a step."""
    return np.asarray(veff, dtype=float) / 2 * (2 * unit_cap / load_cap)


def offset(offset_at_reset, step_size, code):
    """Transition level minus tap at a code; a higher code loads the VIN side more and raises the level."""
    return offset_at_reset + step_size * (np.asarray(code) - RESET_CODE)

"""nevka_core on the bench: its input on a staircase or a slope, and the differences its comparators hold."""

import numpy as np

from nevka import array as comparators
from nevka import bench, measure

SLOPE = 0.2e9  # V/s: a -1 dBFS tone at 97.5 MHz crosses mid-scale at 0.218 V/ns
# the slope starts just after the move that sets it, because mid-range tracking at ss_cold takes several
# hundred ps to reach its steady lag, and ends shortly after the clock pin's rising edge
SLOPE_TAIL = 0.3e-9


def place(position):
    """Slice and place within it of a comparator position."""
    return divmod(position - 1, 4)


def tap(position):
    slice_index, spot = place(position)
    return f"xcore.xslice{slice_index}.tap{spot + 1}" if spot < 3 else f"xcore.tap{4 * slice_index + 4}"


def comparator(position):
    slice_index, spot = place(position)
    return f"xcore.xslice{slice_index}.xc{spot}"


def lead(run):
    """How long before a sampling edge a slope starts, for an input moved at the reading moment before it."""
    return (1 - bench.READ) * run.period - 0.1e-9


def circuit(run, first, trims=None):
    """The core, its input a staircase with real edges and, where asked, a slope through one sampling edge.

    trims names the node of each trim line, position 1 bit 0 first; by default each is a static logic line of its own.
    """
    lines = bench.supplies(run) + bench.clock(run, run.period / 2)
    lines += bench.input_source(first, lead(run), SLOPE_TAIL)
    lines += bench.logic_line("tm", "tm", 0)
    if trims is None:
        trims = []
        for position in comparators.POSITIONS:
            for bit in range(7):
                lines += bench.logic_line(f"trim{position}_{bit}", f"trim{position}_{bit}", 0)
                trims.append(f"trim{position}_{bit}")
    outputs = " ".join(f"t{position}" for position in comparators.POSITIONS)
    lines.append(f"Xcore vin vrefp vrefn clk tm {' '.join(trims)} {outputs} d0 d1 d2 d3 d4 supply 0 nevka_core")
    return lines


def saved_nodes(positions=comparators.POSITIONS):
    """Hold nodes of the comparators and the slices' evaluate phases, for held_differences."""
    return [f"v({comparator(position)}.{side})" for position in positions for side in ("inp", "inn")] + \
        [f"v(xcore.phe{index})" for index in range(8)]


def evaluate_phase(position):
    return f"v(xcore.phe{place(position)[0]})"


def held_differences(run, session, clocks, edge, positions, phase=evaluate_phase, instance=comparator):
    """Differential input held by each comparator just before its tail turns on at one sampling edge.

    phase and instance name a position's evaluate phase vector and comparator instance; by default the core's.
    """
    points = session.vector("time")
    held = []
    for position in positions:
        evaluate = measure.crossing(points, session.vector(phase(position)), run.vdd / 2, clocks.edge_time(edge), rising=True) - 10e-12
        node = instance(position)
        held.append(session.value_at(f"v({node}.inp)", evaluate) - session.value_at(f"v({node}.inn)", evaluate))
    return np.array(held)

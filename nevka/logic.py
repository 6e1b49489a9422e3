"""The calibration logic in a transient: the RTL in Icarus through d_cosim, bridged to the analog nodes."""

import os
import subprocess
from pathlib import Path

from nevka import bench
from nevka.ngspice import SimulationError

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CONTROLS = ["rst_n", "cal_start", "scan_en", "scan_in"]
POSITIONS = range(1, 32)
OUTPUT_EDGE = 100e-12  # a flip-flop's output into the trim lines
BRIDGE_WIDTH = 31


def compile_logic(folder):
    """The wrapper, the RTL and the kit's functional model of the clock gate, compiled for d_cosim."""
    target = Path(folder) / "nevka_logic.vvp"
    sources = [bench.ROOT / "benches/nevka_logic_cosim.sv", *sorted((bench.ROOT / "rtl").glob("*.sv"))]
    if len(sources) < 2:
        raise SimulationError("no RTL in rtl/")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "nevka_logic_cosim", "-o", str(target),
               *map(str, sources), str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return target


def trim_node(position, bit):
    return f"trim{position}_{bit}"


def circuit(run, compiled):
    """Bench sources of the logic's controls, bridges both ways, and the trim lines through a flip-flop's resistance.

    TM comes from the bench's own TM source, so the logic and the comparators see one signal. ngspice lowercases
    the deck, quoted paths too, so the compiled logic is named without its folder, and the folder must be the
    working folder when the transient starts.
    """
    lines = [f"V{name} {name}_source 0 dc 0" for name in CONTROLS]
    analog = ["clk", "rst_n_source", "tm_source", "cal_start_source", "scan_en_source", "scan_in_source"]
    analog += [f"t{position}" for position in reversed(POSITIONS)]
    digital = [f"logic_{node.removesuffix('_source')}" for node in analog]
    trims = [trim_node(position, bit) for bit in reversed(range(7)) for position in reversed(POSITIONS)]
    outputs = ["scan_out", "cal_done"] + trims
    threshold = run.vdd / 2
    lines += [f".model logic_in adc_bridge in_low={threshold:g} in_high={threshold:g} rise_delay=1e-12 fall_delay=1e-12",
              f"Alogic [{' '.join(digital)}] [{' '.join('logic_' + name for name in outputs)}] logic_block",
              f".model logic_block d_cosim simulation=\"ivlng\" sim_args=[\"{compiled.name}\"]",
              # a voltage-output bridge stalls KLU's first solution, so each output drives its line as a current into
              # the flip-flop's resistance to ground. The levels are negative, because the bridge draws a positive
              # current out of its node, so the bridge steps at once and the line's resistance and load shape the edge
              f".model logic_out dac_bridge out_low=0 out_high={-run.vdd / bench.LOGIC_OHMS:g} "
              f"out_undef={-run.vdd / 2 / bench.LOGIC_OHMS:g} t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}"]
    # bridges of at most 31 lines: one of all 219 outputs corrupted the heap in about half of its starts
    for index, first in enumerate(range(0, len(analog), BRIDGE_WIDTH)):
        group = slice(first, first + BRIDGE_WIDTH)
        lines.append(f"Ainputs{index} [{' '.join(analog[group])}] [{' '.join(digital[group])}] logic_in")
    for index, first in enumerate(range(0, len(outputs), BRIDGE_WIDTH)):
        group = outputs[first:first + BRIDGE_WIDTH]
        lines.append(f"Aoutputs{index} [{' '.join('logic_' + name for name in group)}] %i [{' '.join(group)}] logic_out")
    for name in outputs:
        lines.append(f"R{name} {name} 0 {bench.LOGIC_OHMS}")
    lines += ["Cwscan_out scan_out 0 10f", "Cwcal_done cal_done 0 10f"]
    return lines

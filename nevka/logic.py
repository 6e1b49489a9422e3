"""The calibration logic in Icarus: compiled with the kit's models, and in a transient through d_cosim."""

import os
import shutil
import subprocess
from pathlib import Path

from nevka import bench
from nevka.ngspice import SimulationError

CONTROLS = ["rst_n", "cal_start", "scan_en", "scan_in"]
POSITIONS = range(1, 32)
OUTPUT_EDGE = 100e-12  # a flip-flop's output into the trim lines
BRIDGE_WIDTH = 31
# the kit's functional models: its clock gate has no delay, so the gated clock rises in the time step of CLK and
# both clock domains sample the same values
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
SECONDS = 300


def kit_models():
    try:
        folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    except KeyError:
        raise SimulationError("PDK_ROOT unset") from None
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise SimulationError(f"missing kit model {model}")
    return models


def run_tool(command, log=None, seconds=SECONDS):
    """A tool's standard output; a missing tool, a time-out or a non-zero exit raises."""
    if shutil.which(str(command[0])) is None:
        raise SimulationError(f"{command[0]} not found")
    try:
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} ran over {seconds} s") from None
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{Path(str(command[0])).name} exited with {result.returncode}:\n"
                              f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def compile_rtl(target, top, sources, defines=(), log=None):
    """The RTL of rtl/ with the kit's functional models and the given testbench or wrapper, compiled by Icarus."""
    rtl = sorted((bench.ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise SimulationError("no RTL in rtl/")
    run_tool(["iverilog", "-g2012", *DEFINES, *defines, "-o", target, "-s", top, *kit_models(), *rtl, *sources], log)
    if not Path(target).is_file():
        raise SimulationError(f"iverilog wrote no {target}")
    return Path(target)


def compile_logic(folder):
    """The wrapper around the RTL, compiled for d_cosim."""
    return compile_rtl(Path(folder) / "nevka_logic.vvp", "nevka_logic_cosim", [bench.ROOT / "benches/nevka_logic_cosim.sv"],
                       log=Path(folder) / "iverilog.log")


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

import os
import re
import resource
import subprocess
from pathlib import Path

from nevka import bench
from nevka.ngspice import SimulationError

TESTBENCH = bench.ROOT / "benches" / "logic_tb.sv"
FIGURES = ("failures", "unknown_outputs", "cal_clocks")
FINISHED = "logic testbench finished"
SECONDS = 300

# the kit's functional models: its clock gate has no delay, so the gated clock rises in the time step of CLK and
# both clock domains sample the same values
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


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


def run_tool(command, log):
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=SECONDS)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}:\n{result.stderr[-2000:]}")
    return result.stdout


def logic():
    folder = bench.run_folder(bench.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((bench.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no RTL in rtl/")
    bench.source("Icarus RTL simulation around a behavioural comparator array")

    compiled = folder / "logic_tb.vvp"
    run_tool(["iverilog", "-g2012", *DEFINES, "-o", compiled, "-s", "logic_tb", *kit_models(), *sources, TESTBENCH],
             folder / "iverilog.log")
    output = run_tool(["vvp", "-n", compiled], folder / "vvp.log")
    print(output, end="", flush=True)

    if not any(line.startswith(FINISHED) for line in output.splitlines()):
        raise SimulationError("the testbench did not reach its end")
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.M)
        if len(found) != 1:
            raise SimulationError(f"{name} printed {len(found)} times")
    print(f"cpu: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s", flush=True)


bench.main(logic)

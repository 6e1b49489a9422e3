import re
import resource

from nevka import bench, logic as rtl
from nevka.ngspice import SimulationError

TESTBENCH = bench.ROOT / "benches" / "logic_tb.sv"
FIGURES = ("failures", "unknown_outputs", "cal_clocks")
FINISHED = "logic testbench finished"


def logic():
    folder = bench.run_folder(bench.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    bench.source("Icarus RTL simulation around a behavioural comparator array")

    compiled = rtl.compile_rtl(folder / "logic_tb.vvp", "logic_tb", [TESTBENCH], log=folder / "iverilog.log")
    output = rtl.run_tool(["vvp", "-n", compiled], folder / "vvp.log")
    print(output, end="", flush=True)

    if not any(line.startswith(FINISHED) for line in output.splitlines()):
        raise SimulationError("the testbench did not reach its end")
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.M)
        if len(found) != 1:
            raise SimulationError(f"{name} printed {len(found)} times")
    print(f"cpu: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s", flush=True)


bench.main(logic)

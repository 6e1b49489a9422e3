import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from nevka import bench

DESIGN = "nevka_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
# the final report prints slacks to 10 ps
ROUNDING = 0.006


class FlowError(Exception):
    pass


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    # the flow's make would keep the results of an earlier run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={bench.ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", "NUM_CORES=1"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if status:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with status {status}; the end of {log}:\n" + "\n".join(tail))
    return cpu, after.ru_maxrss


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def one(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one match of '{pattern}', found {len(found)}")
    return found[0]


def section(finish, title):
    return one(rf"^finish {re.escape(title)}\n-+\n((?:(?!=====).*\n)*)", finish + "\n", f"final report, {title}")


def slacks(finish, metrics):
    """Worst setup and hold slack over both corners: the final metrics, which must agree with the final report's
    rounded worst slack and worst hold path."""
    paths = re.findall(r"^\s+(\S+)\s+slack \((?:MET|VIOLATED)\)$", section(finish, "report_checks -path_delay min"),
                       re.MULTILINE)
    if not paths:
        raise FlowError("final report: no hold path")
    # one path for each path group, the clock's and the asynchronous one
    printed = {"setup": float(one(r"^worst slack max (\S+)$", section(finish, "report_worst_slack"), "worst setup slack")),
               "hold": min(float(slack) for slack in paths)}
    found = {}
    for side, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        if key not in metrics:
            raise FlowError(f"the final metrics hold no {side} slack")
        found[side] = float(metrics[key])
        if not abs(found[side]) < 1e3:
            raise FlowError(f"no constrained {side} path: worst slack {found[side]}")
        if abs(found[side] - printed[side]) > ROUNDING:
            raise FlowError(f"{side} slack: {found[side]} ns in the metrics, {printed[side]} ns in the report")
    return found["setup"], found["hold"]


def power(finish):
    """Total and leakage power of each corner, in watts, from the final report's report_power."""
    text = section(finish, "report_power")
    found = {}
    for corner in CORNERS:
        table = one(rf"^Corner: {corner}\n((?:(?!Corner: ).*\n)*)", text, f"power at the {corner} corner")
        leakage, total = one(r"^Total\s+\S+\s+\S+\s+(\S+)\s+(\S+)", table, f"power total at the {corner} corner")
        found[corner] = {"leakage": float(leakage), "total": float(total)}
    return found


def route_drc(reports, logs):
    """Violations left by detailed routing: the router's own count, checked against its report."""
    metrics = json.loads(read(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the routing metrics hold no violation count")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counted {count} violations and its report lists {listed}")
    return count


def cells(report_log):
    """Logic cells, without fill and tap cells, and the flow's design area."""
    table = one(r"^Cell type report:.*\n((?:  .*\n)+)", report_log, "cell type report")
    counts = {}
    for line in table.splitlines():
        words = line.split()
        counts[" ".join(words[:-2])] = int(words[-2])
    if "Total" not in counts:
        raise FlowError("cell type report has no total")
    logic = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    area, utilization = one(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", report_log, "design area")
    return logic, float(area), float(utilization)


def flow():
    run = bench.run_folder(sys.argv[1] if len(sys.argv) == 2 else None)
    work = run / "orfs"
    cpu, peak_kb = run_flow(work)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    finish = read(reports / "6_finish.rpt")
    setup, hold = slacks(finish, json.loads(read(logs / "6_report.json")))
    violations = route_drc(reports, logs)
    powers = power(finish)
    count, area, utilization = cells(read(logs / "6_report.log"))

    bench.source("OpenROAD-flow-scripts on sky130hd, routed, slow and fast corners with a 5% derate")
    bench.figure("setup_slack_ns", setup)
    bench.figure("hold_slack_ns", hold)
    print(f"route_drc = {violations}", flush=True)
    worst = max(CORNERS, key=lambda corner: powers[corner]["total"])
    # report_power's default activity with the clock gate open, so this is the logic while it shifts or calibrates
    bench.figure("power_mw", 1e3 * powers[worst]["total"])
    bench.figure("leakage_uw", 1e6 * max(powers[corner]["leakage"] for corner in CORNERS))
    each = ", ".join(f"{corner} {1e3 * powers[corner]['total']:.3g} mW" for corner in CORNERS)
    print(f"power: {each}", flush=True)
    print(f"cells = {count}", flush=True)
    print(f"area_um2 = {area:.0f}", flush=True)
    print(f"utilization: {utilization:g}% of the core", flush=True)
    print(f"cpu: {cpu:.0f} s for the whole flow, largest process {peak_kb / 1024:.0f} MB", flush=True)


bench.main(flow)

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "views_tb.sv"
VIEW = ROOT / "views" / "nevka.v"
FINISHED = "views testbench finished"
SECONDS = 60

# the kit's functional models, compiled as the logic bench compiles them
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT unset, so the kit's clock gate model cannot be read")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"missing kit model {model}")
    return models


def run_tool(command):
    if shutil.which(command[0]) is None:
        raise RuntimeError(f"{command[0]} not found")
    try:
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} ran over {SECONDS} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def simulate(folder, defines):
    """The testbench's output, or the reason it could not run."""
    try:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise RuntimeError("no RTL in rtl/")
        compiled = folder / "views_tb.vvp"
        run_tool(["iverilog", "-g2012", *DEFINES, *defines, "-o", compiled, "-s", "views_tb", *kit_models(), *sources,
                  VIEW, TESTBENCH])
        return run_tool(["vvp", "-n", compiled]), None
    except RuntimeError as error:
        return None, str(error)


@pytest.fixture(scope="module")
def signals(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("signals"), [])


@pytest.fixture(scope="module")
def power_pins(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("power_pins"), ["-DUSE_POWER_PINS"])


def judge(simulation, check):
    output, error = simulation
    if error:
        pytest.fail(error)
    lines = output.splitlines()
    assert any(line.startswith(FINISHED) for line in lines), f"the testbench did not reach its end:\n{output[-2000:]}"
    failures = [line for line in lines if line.startswith(f"FAIL {check}:")]
    assert not failures, "\n".join(failures)
    assert f"PASS {check}" in lines


BUILDS = ["signals", "power_pins"]


@pytest.mark.parametrize("build", BUILDS)
def test_reset_leaves_no_unknown_output(request, build):
    simulation = request.getfixturevalue(build)
    judge(simulation, "reset")
    assert "unknown_outputs = 0" in simulation[0].splitlines()


@pytest.mark.parametrize("build", BUILDS)
def test_scan_read_after_reset_gives_code_64(request, build):
    judge(request.getfixturevalue(build), "scan read")


@pytest.mark.parametrize("build", BUILDS)
def test_calibration_ends_in_its_clock_count(request, build):
    judge(request.getfixturevalue(build), "calibration")


@pytest.mark.parametrize("build", BUILDS)
def test_ramp_gives_each_code_once_in_order(request, build):
    judge(request.getfixturevalue(build), "ramp")


def test_outputs_unknown_with_vdd_low(power_pins):
    judge(power_pins, "power pins")

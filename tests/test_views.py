from pathlib import Path

import pytest

from nevka import logic
from nevka.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "views_tb.sv"
VIEW = ROOT / "views" / "nevka.v"
FINISHED = "views testbench finished"
SECONDS = 60


def simulate(folder, defines):
    """The testbench's output, or the reason it could not run."""
    try:
        compiled = logic.compile_rtl(folder / "views_tb.vvp", "views_tb", [VIEW, TESTBENCH], defines)
        return logic.run_tool(["vvp", "-n", compiled], seconds=SECONDS), None
    except SimulationError as error:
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

import pytest

from nevka import bench
from nevka.ngspice import SimulationError

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.6",
               "SIGNOFF_VREFN": "0.8", "SIGNOFF_FCLK": "2e8", "SIGNOFF_DIR": "/tmp"}


def test_conditions_from_signoff(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    run = bench.conditions()
    assert run.period == pytest.approx(5e-9)
    assert run.lsb == pytest.approx(0.025)
    assert run.tap(1) == pytest.approx(0.825)
    assert run.tap(31) == pytest.approx(1.575)


def test_conditions_refuse_missing_setting(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_FCLK")
    with pytest.raises(SimulationError):
        bench.conditions()


def test_ladder_chains_eight_slices():
    lines = bench.ladder()
    assert len(lines) == 8
    assert lines[0].split()[1:6] == ["vrefn", "tap4", "tap1", "tap2", "tap3"]
    assert lines[7].split()[1:6] == ["tap28", "vrefp", "tap29", "tap30", "tap31"]

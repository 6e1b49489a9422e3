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


class Recorder:
    def __init__(self):
        self.lines = []

    def command(self, text):
        self.lines.append(text)


def test_input_moves_from_where_it_is():
    session = Recorder()
    source = bench.Input(session, 1.0, lead=1.5e-9, tail=0.3e-9)
    source.move(1e-9, 1.2)
    assert source.value(1e-9) == pytest.approx(1.0)
    assert source.value(1e-9 + bench.EDGE) == pytest.approx(1.2)
    source.move(3e-9, 1.1, slope=0.2e9, centre=5e-9)
    assert source.value(3e-9) == pytest.approx(1.2)
    assert source.value(3.5e-9 - 1e-12) == pytest.approx(0.8, abs=1e-3)
    assert source.value(5e-9) == pytest.approx(1.1)
    assert source.value(5.25e-9) == pytest.approx(1.15)
    assert source.value(9e-9) == pytest.approx(1.16)
    assert session.lines[-4] == "alter vto dc=0.8"


def test_input_refuses_a_slope_that_starts_before_its_move():
    source = bench.Input(Recorder(), 1.0, lead=2e-9)
    with pytest.raises(ValueError):
        source.move(3.5e-9, 1.1, slope=0.2e9, centre=5e-9)


def test_clock_reads_after_the_evaluate_phase():
    run = bench.Conditions("tt", 1.8, 27, 1.6, 0.8, 250e6, "", None)
    clocks = bench.Clocks(run, Recorder(), 10)
    assert clocks.edge_time(0) == pytest.approx(2e-9)
    assert clocks.read_time(3) == pytest.approx(14e-9 + 0.6 * 4e-9)
    assert clocks.read_time(3) - clocks.edge_time(3) > run.period / 2


def test_deck_takes_a_drawn_cell_from_signoff(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n.SUBCKT nevka_slice A B\nX0 A B A VSS sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends nevka_slice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.view("nevka_slice") == "extracted"
    assert bench.view("nevka_comparator") is None
    text = bench.deck(bench.conditions(), "slice test", ["nevka_slice"], ["Xslice a b nevka_slice"]).read_text()
    assert text.lower().count(".subckt nevka_slice") == 1
    assert ".subckt nevka_comparator" not in text.lower()

    netlist.write_text("* cells\n")
    text = bench.deck(bench.conditions(), "slice test", ["nevka_slice"], []).read_text()
    assert ".subckt nevka_slice" in text.lower() and ".subckt nevka_comparator" in text.lower()


def test_hierarchical_slice_from_signoff_is_its_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nevka_slice A B\nX0 A B A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "Xc0 A B\n+ nevka_comparator\n.ends nevka_slice\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.view("nevka_slice") == "schematic"


def test_run_folder_from_signoff_or_by_hand(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.run_folder("/elsewhere") == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.run_folder(tmp_path / "by_hand") == tmp_path / "by_hand"
    with pytest.raises(SimulationError):
        bench.run_folder()

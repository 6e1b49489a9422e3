import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_parallel  # noqa: E402

UNIT = "sky130_fd_pr__nfet_01v8"


def test_copies_become_one_instance_with_their_total_junctions():
    lines = [f"X0 d g s VSS {UNIT} ad=0.3 pd=1 as=0.1 ps=2 w=0.42 l=0.2",
             f"X1 d g s VSS {UNIT} ad=0.1 pd=3 as=0.5 ps=4 w=0.42 l=0.2",
             "Cw0 d g 1e-15"]
    out = merge_parallel.merged(lines)
    assert out[1] == "Cw0 d g 1e-15"
    words = out[0].split()
    assert words[:6] == ["X0", "d", "g", "s", "VSS", UNIT]
    values = dict(word.split("=") for word in words[6:])
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["as"]) == pytest.approx(0.3)
    assert float(values["pd"]) == pytest.approx(2)
    assert float(values["ps"]) == pytest.approx(3)


def test_swapped_copy_brings_its_drain_junction_to_the_source():
    lines = [f"X0 out g VSS VSS {UNIT} ad=1 pd=1 as=4 ps=4 w=1 l=0.15",
             f"X1 VSS g out VSS {UNIT} ad=4 pd=4 as=1 ps=1 w=1 l=0.15"]
    out = merge_parallel.merged(lines)
    assert len(out) == 1
    values = dict(word.split("=") for word in out[0].split()[6:])
    drain = out[0].split()[1]
    assert values["m"] == "2"
    expected = 1 if drain == "out" else 4
    assert float(values["ad"]) == pytest.approx(expected)
    assert float(values["as"]) == pytest.approx(5 - expected)


def test_other_sizes_and_terminals_stay_apart():
    lines = [f"X0 d g s VSS {UNIT} w=0.42 l=0.2", f"X1 d g s VSS {UNIT} w=0.42 l=0.15",
             f"X2 d h s VSS {UNIT} w=0.42 l=0.2", "X3 a VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=2.5"]
    out = merge_parallel.merged(lines)
    assert len(out) == 4
    assert not any("m=" in line for line in out)


def test_unreadable_transistor_fails():
    with pytest.raises(ValueError):
        merge_parallel.merged([f"X0 d g s VSS {UNIT} w=0.42 l"])
    with pytest.raises(ValueError):
        merge_parallel.merged([f"X0 d g s VSS {UNIT} ad=1 l=0.2"])

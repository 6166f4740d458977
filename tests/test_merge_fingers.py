# ----------------------------------------------------------------------
# test_merge_fingers.py   finger merge of extracted netlists
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4 as=0.5 ps=3 w=4.5 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.7 ps=4 w=4.5 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X3 y vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=2.5k ps=1.5k w=1 l=0.15
C0 y vss 1.5e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:6])] = {key: float(value) for key, value in values.items()}
    return found


def test_parallel_fingers_merge_in_either_orientation():
    lines, before, after = merge_fingers.merge(NETLIST.splitlines())
    assert (before, after) == (5, 4)
    merged = devices(lines)[("vss", "a", "y", "vss", "sky130_fd_pr__nfet_01v8")]
    assert merged["w"] == pytest.approx(9.0)
    assert merged["nf"] == 2
    # vss side: as of X0 plus ad of X1, y side: ad of X0 plus as of X1
    assert merged["ad"] == pytest.approx(0.7)
    assert merged["as"] == pytest.approx(1.4)
    assert merged["pd"] == pytest.approx(5.0)
    assert merged["ps"] == pytest.approx(8.0)


def test_other_gates_and_capacitors_are_kept():
    lines, _, _ = merge_fingers.merge(NETLIST.splitlines())
    found = devices(lines)
    assert ("vss", "vss", "y", "vss", "sky130_fd_pr__nfet_01v8") in found
    assert found[("vss", "vss", "vss", "vss", "sky130_fd_pr__nfet_01v8")]["as"] == pytest.approx(2500)
    assert "C0 y vss 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_parameter_fails():
    broken = NETLIST.replace("w=5 ", "w=five ")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken.splitlines())


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell a vss", "C0 a vss 1f", ".ends cell"])


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

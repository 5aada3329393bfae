import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 a b vss sky130_fd_pr__res_high_po w=1 l=7
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("XF")]


def test_fingers_of_one_device_join_with_summed_areas():
    merged = devices(merge_fingers.merge(NETLIST))
    assert len(merged) == 2
    first = dict(word.split("=") for word in merged[0].split()[6:])
    assert merged[0].split()[1:4] == ["a", "g", "b"]
    assert float(first["w"]) == 10 and first["nf"] == "2" and first["l"] == "1"
    assert float(first["ad"]) == pytest.approx(0.725 + 1.45)
    assert float(first["as"]) == pytest.approx(1.45 + 0.725)
    assert float(first["pd"]) == pytest.approx(5.29 + 10.58)


def test_other_lengths_resistors_and_capacitors_stay():
    text = merge_fingers.merge(NETLIST)
    assert "l=0.5 w=5 " in text and " nf=" not in devices(text)[1]
    assert "X3 a b vss sky130_fd_pr__res_high_po w=1 l=7" in text
    assert "C0 a vss 1.5f" in text


def test_suffixes_are_read():
    assert merge_fingers.number("1.98498k") == pytest.approx(1984.98)
    assert merge_fingers.number("2meg") == 2e6
    with pytest.raises(ValueError):
        merge_fingers.number("1.2x")


def test_continuation_lines_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("l=1\nX1", "\n+ l=1\nX1"))

import importlib.util
import sys
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("cmloop_bench", ROOT / "benches" / "cmloop.py")
cmloop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmloop)

CORE = ".subckt biquad_core v1p v1n outp outn vn1 vn3 cm1 cm2 cm3\n+ vdd vss\n.ends biquad_core\n"


def top(links):
    return (".subckt tafbiquad inp inn outp outn vdd vss\n"
            f"XCore inp inn outp outn vn1 vn3 {links}\n+ vdd vss biquad_core\n"
            "Cw_vn1 vn1 vss 15f\n.ends tafbiquad\n")


def test_crossed_links_are_cut_at_each_sense_node():
    text, steered = cmloop.open_top(top("vn3 vn1 vn1"), CORE)
    assert steered == {"v1": ["cm2", "cm3"], "out": ["cm1"]}
    assert "XCore inp inn outp outn sense_v1 sense_out link_out link_v1 link_v1 vdd vss biquad_core" in text
    assert "Cw_vn1 sense_v1 vss 15f" in text
    assert text.startswith(".subckt tafbiquad_open inp inn outp outn vdd vss sense_v1 sense_out link_v1 link_out")


def test_local_link_leaves_the_output_loop_open():
    _, steered = cmloop.open_top(top("vn1 vn1 vn1"), CORE)
    assert steered == {"v1": ["cm1", "cm2", "cm3"], "out": []}


def test_top_without_the_core_fails():
    with pytest.raises(MeasureError):
        cmloop.open_top(".subckt tafbiquad a b\nR1 a b 1k\n.ends tafbiquad\n", CORE)


def test_short_core_connection_fails():
    with pytest.raises(MeasureError):
        cmloop.open_top(top("vn3 vn1"), CORE)

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, wrdata

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
trimmed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trimmed)


class FakeTrim(trimmed.Trim):
    """Cutoff from a table instead of a simulation, counting the codes it asks for."""

    def __init__(self, table):
        super().__init__(Path("."))
        self.table = table
        self.asked = []

    def cutoff(self, code):
        self.asked.append(code)
        return self.table[code]


def linear(low_mhz, high_mhz):
    return list(np.linspace(low_mhz, high_mhz, trimmed.CODES) * 1e6)


@pytest.mark.parametrize("low, high, expected", [
    (30, 80, 102),    # 50 MHz at code 102.0
    (45, 58, 98),     # 50 MHz at code 98.1
    (52, 90, 0),      # every code above target
    (20, 49, 255),    # every code below target
])
def test_search_finds_the_nearest_code(low, high, expected):
    table = linear(low, high)
    trim = FakeTrim(table)
    code = trim.search()
    best = int(np.argmin(np.abs(np.array(table) - 50e6)))
    assert best == expected
    assert code == expected
    assert len(set(trim.asked)) <= 13


def test_neighbour_check_catches_a_step_that_is_not_monotonic():
    table = linear(30, 80)
    # A DNL step: code 102 reads high and code 103 reads just above 50 MHz
    table[101] = 49.0e6
    table[102] = 50.9e6
    table[103] = 50.1e6
    code = FakeTrim(table).search()
    assert code == 103


def write_margins(folder, values):
    t = np.linspace(0, 2e-6, 201)
    for ota in ("xo1", "xo2", "xo3"):
        for devices in trimmed.GROUPS.values():
            for device in devices:
                vds = np.full_like(t, 0.3)
                vdsat = np.full_like(t, 0.1)
                dip = values.get((ota, device))
                if dip is not None:
                    vds = vds - dip * (t > 1.5e-6)
                wrdata.write(folder / f"margin_{ota}_{device}.txt", ("time", t), {"vds": vds, "vdsat": vdsat})


def test_margins_pick_the_smallest_device_in_each_group_both_orders(tmp_path):
    write_margins(tmp_path, {("xo3", "xmtn1"): 0.15, ("xo3", "xmtn2"): 0.05})
    margins = trimmed.saturation_margins(tmp_path, 1e-6)
    assert margins["margin_o3_ntail_mv"] == pytest.approx(50)
    write_margins(tmp_path, {("xo3", "xmtn1"): 0.05, ("xo3", "xmtn2"): 0.15})
    margins = trimmed.saturation_margins(tmp_path, 1e-6)
    assert margins["margin_o3_ntail_mv"] == pytest.approx(50)
    assert margins["margin_o1_ntail_mv"] == pytest.approx(200)


def test_margins_of_pmos_use_magnitudes(tmp_path):
    write_margins(tmp_path, {})
    t = np.linspace(0, 2e-6, 201)
    wrdata.write(tmp_path / "margin_xo1_xmsp2.txt", ("time", t),
                 {"vds": np.full_like(t, -0.25), "vdsat": np.full_like(t, -0.1)})
    margins = trimmed.saturation_margins(tmp_path, 1e-6)
    assert margins["margin_o1_ptail_mv"] == pytest.approx(150)


def test_margins_ignore_the_record_before_the_window(tmp_path):
    write_margins(tmp_path, {})
    t = np.linspace(0, 2e-6, 201)
    vds = np.where(t < 0.5e-6, 0.0, 0.3)
    wrdata.write(tmp_path / "margin_xo2_xmn1.txt", ("time", t), {"vds": vds, "vdsat": np.full_like(t, 0.1)})
    assert trimmed.saturation_margins(tmp_path, 1e-6)["margin_o2_nin_mv"] == pytest.approx(200)


def test_missing_margin_record_fails(tmp_path):
    write_margins(tmp_path, {})
    (tmp_path / "margin_xo2_xmtp1.txt").unlink()
    with pytest.raises(OSError):
        trimmed.saturation_margins(tmp_path, 1e-6)


def test_margin_record_ending_before_the_window_fails(tmp_path):
    write_margins(tmp_path, {})
    with pytest.raises(MeasureError):
        trimmed.saturation_margins(tmp_path, 3e-6)


SCHEMATIC_CORE = """.subckt biquad_core v1p v1n outp outn vdd vss
XO1 v1p v1n outp outn vn1 cm1 vnref ibias1 vtune_n vtune_p vdd vss vss ota
XC1p v1p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends biquad_core
.subckt ota inp inn outp outn vn cm_in vnref ibias vtune_n vtune_p vdd vss bypass
.ends ota
"""

EXTRACTED_CORE = """* biquad_core, extracted by Magic
.subckt biquad_core v1p v1n outp outn vdd vss
X0 xo1_sn1 v1p outn xo1_sn1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
C0 v1p vss 1.2e-15
.ends
.subckt ota inp inn outp outn vn cm_in vnref ibias vtune_n vtune_p vdd vss bypass
.ends ota
"""


def test_core_with_ota_instances_is_probed_by_name():
    assert trimmed.core_has_otas(SCHEMATIC_CORE)


def test_extracted_core_is_not_probed_even_beside_the_ota_schematic():
    assert not trimmed.core_has_otas(EXTRACTED_CORE)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasureError):
        trimmed.core_has_otas(".subckt ota a b\n.ends ota\n")


def test_compose_leaves_out_the_dropped_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    kept = trimmed.compose("im3.sp", tmp_path, "im3", {"code": 7}, drop="@m.").read_text()
    full = trimmed.compose("im3.sp", tmp_path, "full", {"code": 7}).read_text()
    assert "@m." not in kept and "@m." in full
    assert ".param code=7" in kept
    assert "wrdata im3.txt vout" in kept


def test_echoed_value_printed_twice_fails():
    with pytest.raises(MeasureError):
        trimmed.echoed("vn1 = 0.2\nvn1 = 0.3\n", ["vn1"])


def test_echoed_reads_ngspice_exponents():
    assert trimmed.echoed("noise1 = 4.4074E-12\n", ["noise1"]) == {"noise1": 4.4074e-12}


def test_echoed_missing_value_fails():
    with pytest.raises(MeasureError):
        trimmed.echoed("vn1 = 0.2\n", ["vn1", "vn3"])

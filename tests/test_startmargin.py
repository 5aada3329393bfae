import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, startmargin, wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "start_margin.sp"

# The deck's tank and stage: margin y_s gm / (G_r (G_o + y_s) + y_s G_o)
G_TANK, G_OUT, G_SWITCH, GM = 1e-4, 5e-5, 1e-3, 3e-4
EXPECTED = G_SWITCH * GM / (G_TANK * (G_OUT + G_SWITCH) + G_SWITCH * G_OUT)
F_TANK = 1 / (2 * np.pi * np.sqrt(1e-6 * 10e-12))


def two_port(freq, gm, lag_s=0.0):
    """Z of the deck's circuit, with the stage's transadmittance gm exp(-jw lag)."""
    w = 2 * np.pi * np.asarray(freq)
    tank = G_TANK + 1j * w * 10e-12 + 1 / (1j * w * 1e-6)
    g = gm * np.exp(-1j * w * lag_s)
    y = np.empty((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = tank + G_SWITCH
    y[:, 0, 1] = -G_SWITCH
    y[:, 1, 0] = -G_SWITCH - g
    y[:, 1, 1] = G_OUT + G_SWITCH
    z = np.linalg.inv(y)
    return z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]


FREQ = np.logspace(np.log10(5e6), np.log10(300e6), 500)


def test_known_answer():
    margin, crossing, g = startmargin.start_margin(FREQ, *two_port(FREQ, GM))
    assert EXPECTED == pytest.approx(1.9355, rel=1e-4)
    assert margin == pytest.approx(EXPECTED, rel=1e-3)
    assert crossing == pytest.approx(F_TANK, rel=2e-3)
    assert g == pytest.approx(GM, rel=1e-6)


def test_margin_scales_with_the_stage():
    margin, _, _ = startmargin.start_margin(FREQ, *two_port(FREQ, 2 * GM))
    assert margin == pytest.approx(2 * EXPECTED, rel=1e-3)


def test_lagging_stage_crosses_below_the_tank_with_its_poles_on_the_axis():
    lag = np.radians(10) / (2 * np.pi * 50e6)  # 10 deg at 50 MHz
    z = two_port(FREQ, GM, lag)
    margin, crossing, g = startmargin.start_margin(FREQ, *z)
    assert crossing < F_TANK
    assert np.degrees(np.angle(g)) < -5

    # det Y of the stage scaled by 1/margin is zero at the crossing
    k = 1 / margin
    w = 2 * np.pi * crossing
    tank = G_TANK + 1j * w * 10e-12 + 1 / (1j * w * 1e-6)
    g_scaled = k * GM * np.exp(-1j * w * lag)
    det = (tank + G_SWITCH) * (G_OUT + G_SWITCH) - G_SWITCH * (G_SWITCH + g_scaled)
    assert abs(det) < 1e-4 * abs(tank * G_SWITCH)


def test_lossy_stage_fails():
    with pytest.raises(MeasureError, match="no positive scale"):
        startmargin.start_margin(FREQ, *two_port(FREQ, -GM))


def test_swapped_transfers_fail():
    z11, z21, z12, z22 = two_port(FREQ, GM)
    with pytest.raises(MeasureError, match="swapped"):
        startmargin.start_margin(FREQ, z11, z12, z21, z22)


def test_swapped_files_fail():
    z11, z21, z12, z22 = two_port(FREQ, GM)
    with pytest.raises(MeasureError):
        startmargin.start_margin(FREQ, z12, z22, z11, z21)


def test_sweep_that_misses_the_tank_fails():
    freq = np.logspace(8, 8.5, 100)
    with pytest.raises(MeasureError, match="no positive scale"):
        startmargin.start_margin(freq, *two_port(freq, GM))


def test_unequal_lengths_fail():
    z11, z21, z12, z22 = two_port(FREQ, GM)
    with pytest.raises(MeasureError):
        startmargin.start_margin(FREQ, z11[:-1], z21[:-1], z12[:-1], z22[:-1])


@pytest.fixture(scope="module")
def spice_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("start_margin")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_probe_in_ngspice(spice_runs):
    margin, crossing, g = startmargin.from_runs(spice_runs)
    assert margin == pytest.approx(EXPECTED, rel=1e-3)
    assert crossing == pytest.approx(F_TANK, rel=2e-3)
    assert g == pytest.approx(GM, rel=1e-3)


def test_missing_run_fails(spice_runs, tmp_path):
    shutil.copy(spice_runs / "margin_v1.txt", tmp_path)
    with pytest.raises(OSError):
        startmargin.from_runs(tmp_path)


def test_garbled_run_fails(spice_runs, tmp_path):
    shutil.copy(spice_runs / "margin_v1.txt", tmp_path)
    lines = (spice_runs / "margin_o2.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "margin_o2.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        startmargin.from_runs(tmp_path)


def test_runs_over_other_frequencies_fail(spice_runs, tmp_path):
    shutil.copy(spice_runs / "margin_v1.txt", tmp_path)
    freq, vectors = wrdata.columns(spice_runs / "margin_o2.txt", 2)
    wrdata.write(tmp_path / "margin_o2.txt", ("frequency", freq * 1.01),
                 {"z1": vectors[0], "z2": vectors[1]})
    with pytest.raises(MeasureError, match="same frequencies"):
        startmargin.from_runs(tmp_path)

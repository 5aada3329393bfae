from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, cmloop
from measure.cmloop import settled_level

CASES = Path(__file__).resolve().parent / "cases"


def test_settled_level_and_amplitude():
    level, amplitude = settled_level(CASES / "settled_level.txt")
    assert level == pytest.approx(0.3572556)
    assert amplitude == pytest.approx(0.08148508, rel=1e-6)


def test_level_still_moving_fails():
    with pytest.raises(MeasureError, match="moved"):
        settled_level(CASES / "settled_level_drifting.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="v1_trough"):
        settled_level(CASES / "settled_level_short.txt")


def test_unsettled_level_gives_only_the_unheld_loops(tmp_path, monkeypatch, capsys):
    (tmp_path / "settled.txt").write_text((CASES / "settled_level_drifting.txt").read_text())
    freq = np.array([1e3, 1e9])
    monkeypatch.setattr(cmloop, "read_probe_runs", lambda v, i: (freq, np.array([100.0 + 0j, 0.01 + 0j])))
    monkeypatch.setattr(cmloop, "phase_margin", lambda f, t, dc_phase: (60.0, 1e7))
    monkeypatch.setattr("sys.argv", ["cmloop", "--dir", str(tmp_path)])
    cmloop.main()
    out = capsys.readouterr().out
    assert "settled runs not measured: " in out and "moved" in out
    for name in ("pm_v1_deg", "pm_out_deg", "pm_v1_test_deg", "pm_out_test_deg"):
        assert f"{name} = 60" in out
    assert "settled_deg" not in out and "o_settled_v" not in out

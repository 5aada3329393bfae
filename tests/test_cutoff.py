import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, cutoff, wrdata

ROOT = Path(__file__).resolve().parents[1]


def biquad(freq, fc, q=1 / np.sqrt(2), gain=1.0):
    s = 1j * freq / fc
    return gain / (s * s + s / q + 1)


def run_module(args, run_folder):
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    return subprocess.run([sys.executable, "-m", "measure.cutoff", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


# SINGLE RESPONSE
def test_butterworth_cutoff():
    freq = np.logspace(5, 9, 161)
    assert cutoff.fc_3db(freq, biquad(freq, 50e6, gain=2.0)) == pytest.approx(50e6, rel=2e-3)
    assert cutoff.fc_3db(freq, np.abs(biquad(freq, 37e6))) == pytest.approx(37e6, rel=2e-3)


def test_peaking_response_is_judged_from_the_lowest_frequency():
    q = 2.0
    # |H|^2 = 1/2 gives u^4 + (1/q^2 - 2) u^2 - 1 = 0 for u = f/fc
    b = 1 / q**2 - 2
    u = np.sqrt((-b + np.sqrt(b * b + 4)) / 2)
    freq = np.logspace(5, 9, 4001)
    assert cutoff.fc_3db(freq, biquad(freq, 50e6, q)) == pytest.approx(50e6 * u, rel=1e-4)


@pytest.mark.parametrize("levels_db, bracket", [
    ([0, -1, -5, -1, -10], 1),
    ([0, -1, -2.5, -2, -10], 3),
])
def test_first_downward_crossing(levels_db, bracket):
    freq = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    target = -10 * np.log10(2)
    fraction = (target - levels_db[bracket]) / (levels_db[bracket + 1] - levels_db[bracket])
    expected = 10 ** (np.log10(freq[bracket]) + fraction * np.log10(freq[bracket + 1] / freq[bracket]))
    assert cutoff.fc_3db(freq, 10 ** (np.array(levels_db) / 20)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("freq, mag", [
    ([1e6, 2e6, 3e6], [1.0, 0.9, 0.8]),
    ([1e6, 3e6, 2e6], [1.0, 0.5, 0.4]),
    ([1e6, 2e6, 3e6], [1.0, np.nan, 0.4]),
    ([1e6, 2e6, 3e6], [0.0, 0.5, 0.4]),
    ([1e6], [1.0]),
])
def test_response_without_answer_fails(freq, mag):
    with pytest.raises(MeasureError):
        cutoff.fc_3db(np.array(freq), np.array(mag))


# TRIM SUMMARY
def linear_trim(count=cutoff.CODE_COUNT):
    return list(np.linspace(36e6, 68e6, count))


def test_summary_of_a_linear_trim():
    fc = linear_trim()
    summary = cutoff.trim_summary(fc)
    code = int(np.argmin(np.abs(np.array(fc) - 50e6)))
    assert summary["code"] == code
    assert summary["fc_mhz"] == pytest.approx(fc[code] / 1e6)
    assert summary["fc_mid_mhz"] == pytest.approx(fc[cutoff.MIDDLE_CODE] / 1e6)
    assert summary["step_pct"] == pytest.approx((fc[1] - fc[0]) / fc[0] * 100)


LAST = cutoff.CODE_COUNT - 1
HALF = cutoff.CODE_COUNT // 2


@pytest.mark.parametrize("code, value", [(0, 40e6), (LAST, 56e6), (0, 51e6), (LAST, 44e6)])
def test_largest_step_at_either_end_and_either_way(code, value):
    fc = [45e6] * HALF + [47e6] * HALF
    fc[code] = value
    neighbour = fc[1] if code == 0 else fc[LAST - 1]
    expected = abs(value - neighbour) / min(value, neighbour) * 100
    assert expected > 5
    assert cutoff.trim_summary(fc)["step_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("code", [0, LAST])
def test_closest_code_at_either_end(code):
    fc = [60e6] * cutoff.CODE_COUNT
    fc[LAST - code] = 45e6
    fc[code] = 50.2e6
    summary = cutoff.trim_summary(fc)
    assert summary["code"] == code
    assert summary["fc_mhz"] == pytest.approx(50.2)


def test_summary_rejects_gaps_and_bad_values():
    with pytest.raises(MeasureError):
        cutoff.trim_summary({0: 40e6, 1: 41e6, 3: 43e6})
    with pytest.raises(MeasureError):
        cutoff.trim_summary(linear_trim(HALF))
    with pytest.raises(MeasureError):
        cutoff.trim_summary([50e6, float("nan")] * HALF)


# COMMAND LINE
def write_trim_runs(folder, fc, complex_output=True):
    freq = np.logspace(6, 9, 121)
    for code, value in enumerate(fc):
        response = biquad(freq, value)
        if not complex_output:
            response = np.abs(response)
        wrdata.write(folder / f"trim_{code}.txt", ("frequency", freq), {"vdiff": response})


@pytest.mark.parametrize("complex_output", [True, False])
def test_command_line(tmp_path, complex_output):
    fc = linear_trim()
    write_trim_runs(tmp_path, fc, complex_output)
    result = run_module([], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["fc_mhz", "fc_mid_mhz", "step_pct", "code"]
    code = int(np.argmin(np.abs(np.array(fc) - 50e6)))
    assert values["code"] == code
    assert values["fc_mhz"] == pytest.approx(fc[code] / 1e6, rel=2e-3)
    assert values["fc_mid_mhz"] == pytest.approx(fc[cutoff.MIDDLE_CODE] / 1e6, rel=2e-3)
    assert values["step_pct"] == pytest.approx(32 / (cutoff.CODE_COUNT - 1) / 36 * 100, rel=0.3)


def test_command_line_with_dir_and_pattern(tmp_path):
    fc = linear_trim()
    freq = np.logspace(6, 9, 121)
    for code, value in enumerate(fc):
        wrdata.write(tmp_path / f"core_{code:03d}.txt", ("frequency", freq), {"v": biquad(freq, value)})
    result = run_module(["--dir", str(tmp_path), "--pattern", "core_*.txt"], ROOT)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["fc_mid_mhz"] == pytest.approx(fc[cutoff.MIDDLE_CODE] / 1e6, rel=2e-3)


def test_command_line_missing_code_fails(tmp_path):
    write_trim_runs(tmp_path, linear_trim())
    (tmp_path / "trim_37.txt").unlink()
    result = run_module([], tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_line_garbled_run_fails(tmp_path):
    write_trim_runs(tmp_path, linear_trim())
    with open(tmp_path / "trim_5.txt", "a") as handle:
        handle.write(" 2e9 0.1\n")
    result = run_module([], tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout

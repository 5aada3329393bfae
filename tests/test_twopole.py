import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, twopole, wrdata

ROOT = Path(__file__).resolve().parents[1]


def biquad(freq, f0, q, gain):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def grid(points=301):
    return np.logspace(6, np.log10(300e6), points)


# FIT
@pytest.mark.parametrize("f0, q, gain", [
    (50e6, 0.707, 4400.0),
    (50e6, 1.0, 4400.0),
    (37e6, 1.0, 2.5),
    (63e6, 0.707, 2.5),
])
def test_ideal_response_reads_back(f0, q, gain):
    freq = grid()
    result = twopole.fit(freq, biquad(freq, f0, q, gain))
    assert result["f0_hz"] == pytest.approx(f0, rel=0.01)
    assert result["q"] == pytest.approx(q, rel=0.01)
    assert result["gain"] == pytest.approx(gain, rel=0.01)


def test_fit_window_ends_at_the_span():
    freq = grid(2001)
    # A notch well above 2.4 fc must not reach the fit
    response = biquad(freq, 50e6, 0.8, 1.0) * np.where(freq > 150e6, 1e-3, 1.0)
    assert twopole.fit(freq, response)["q"] == pytest.approx(0.8, rel=1e-3)


def test_response_that_never_falls_fails():
    freq = grid()
    s = 1j * freq / 50e6
    with pytest.raises(MeasureError):
        twopole.fit(freq, s / (1 + s))


def test_too_few_points_in_the_window_fails():
    freq = np.array([1e6, 100e6, 200e6, 300e6])
    with pytest.raises(MeasureError):
        twopole.fit(freq, biquad(freq, 50e6, 0.707, 1.0))


# PEAKING
def test_peaking_of_q_one_against_closed_form():
    # The grid starts far below f0, where the lowest-frequency gain is the DC gain
    freq = np.logspace(3, np.log10(300e6), 40001)
    q = 1.0
    closed_form = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    assert twopole.peaking_db(freq, biquad(freq, 50e6, q, 3.0)) == pytest.approx(closed_form, abs=1e-3)


def test_flat_response_has_no_peaking():
    freq = grid()
    assert twopole.peaking_db(freq, biquad(freq, 50e6, 1 / np.sqrt(2), 3.0)) == 0.0
    assert twopole.peaking_db(freq, biquad(freq, 50e6, 0.5, 3.0)) == 0.0


def test_peaking_is_against_the_lowest_frequency():
    freq = np.array([1e6, 2e6, 3e6, 4e6])
    assert twopole.peaking_db(freq, [1.0, 2.0, 0.5, 0.1]) == pytest.approx(20 * np.log10(2))
    assert twopole.peaking_db(freq, [2.0, 1.0, 0.5, 0.1]) == 0.0


# RECORDS
def write_record(path, freq, response):
    wrdata.write(path, ("frequency", freq), {"vout": response})
    return path


def test_record_round_trip(tmp_path):
    freq = grid()
    path = write_record(tmp_path / "trim_7.txt", freq, biquad(freq, 48e6, 0.93, 4400.0))
    result = twopole.from_record(path)
    assert result["q"] == pytest.approx(0.93, rel=1e-3)
    assert result["f0_hz"] == pytest.approx(48e6, rel=1e-3)
    assert result["peaking_db"] > 0.5


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        twopole.from_record(tmp_path / "trim_7.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency vout vout\n 1e6 1.0\n",
    " frequency vout vout\n 1e6 1.0 x\n 2e6 0.9 0.1\n",
    " frequency vout\n 1e6 1.0\n 2e6 0.9\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "trim_7.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        twopole.from_record(path)


def test_command_line_fits_the_trimmed_code(tmp_path):
    freq = grid()
    # |H|^2 = 1/2 at u = f/f0 with u^4 + (1/q^2 - 2) u^2 - 1 = 0
    q = 0.9
    b = 1 / q**2 - 2
    u = np.sqrt((-b + np.sqrt(b * b + 4)) / 2)
    for code, share in enumerate([0.9, 0.95, 1.0, 1.05, 1.1]):
        f0 = 50e6 / u * share
        write_record(tmp_path / f"trim_{code}.txt", freq, biquad(freq, f0, q if code == 2 else 0.7, 10.0))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure.twopole", "--codes", "5", "--middle-code", "1"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["code"]) == 2
    assert float(figures["q"]) == pytest.approx(0.9, rel=1e-3)
    assert float(figures["fc_mhz"]) == pytest.approx(50.0, rel=2e-3)
    b7 = 1 / 0.7**2 - 2
    u7 = np.sqrt((-b7 + np.sqrt(b7 * b7 + 4)) / 2)
    fc = [50.0 / u * share * (u if code == 2 else u7) for code, share in enumerate([0.9, 0.95, 1.0, 1.05, 1.1])]
    steps = [100 * abs(high - low) / min(high, low) for low, high in zip(fc, fc[1:])]
    assert float(figures["fc_mid_mhz"]) == pytest.approx(fc[1], rel=2e-3)
    assert float(figures["step_pct"]) == pytest.approx(max(steps), rel=0.02)


def test_command_line_fails_without_records(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure.twopole"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not done.stdout

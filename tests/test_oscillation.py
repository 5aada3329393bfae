import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, oscillation, wrdata

ROOT = Path(__file__).resolve().parents[1]
FOSC = 49e6


def jittered_time(stop, step=0.1e-9, seed=3):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step * 1.2)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def growing(t, t_on, t_half, mean=0.9, amplitude=0.3, rise=40e-9):
    envelope = amplitude / (1 + np.exp(-(t - t_half) / rise))
    x = mean + envelope * np.sin(2 * np.pi * FOSC * (t - t_on))
    # Before test mode the node sits away from its settled mean
    return np.where(t < t_on, mean + 0.25, x)


def run_module(args, run_folder):
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    return subprocess.run([sys.executable, "-m", "measure.oscillation", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


# EDGES AND FREQUENCY
def test_rising_edges_only():
    t = jittered_time(200e-9)
    edges = oscillation.rising_crossings(t, 0.5 + np.sin(2 * np.pi * 20e6 * t - 0.5), 0.5)
    expected = (np.arange(4) + 0.5 / (2 * np.pi)) / 20e6
    assert edges == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("early", [30e6, 70e6])
def test_frequency_from_last_periods(early):
    switch = 30 / early
    t = jittered_time(switch + 25 / FOSC)
    phase = np.where(t < switch, early * t, 30 + FOSC * (t - switch))
    x = np.sin(2 * np.pi * phase)
    assert oscillation.frequency(t, x, 0.0) == pytest.approx(FOSC, rel=1e-5)


def test_too_few_edges_fail():
    t = jittered_time(400e-9)
    with pytest.raises(MeasureError):
        oscillation.frequency(t, np.sin(2 * np.pi * FOSC * t), 0.0)


# SETTLED AMPLITUDE
def test_amplitude_of_settled_periods():
    t = jittered_time(2e-6)
    # The early half-size periods must not count
    assert oscillation.amplitude(t, growing(t, 100e-9, 450e-9)) == pytest.approx(0.3, rel=0.01)


def test_amplitude_about_an_offset_mean():
    t = jittered_time(1e-6)
    x = 0.7 + 0.05 * np.sin(2 * np.pi * FOSC * t) + 0.01 * np.sin(6 * np.pi * FOSC * t)
    # The third harmonic flattens the peaks to 43.5 mV
    assert oscillation.amplitude(t, x) == pytest.approx(0.0435, abs=1e-3)


def test_amplitude_of_a_flat_node_fails():
    t = jittered_time(1e-6)
    with pytest.raises(MeasureError):
        oscillation.amplitude(t, np.full_like(t, 0.7))


# START TIME
@pytest.mark.parametrize("t_on, t_half", [(100e-9, 450e-9), (300e-9, 500e-9)])
def test_start_time(t_on, t_half):
    t = jittered_time(2e-6)
    start = oscillation.start_time(t, growing(t, t_on, t_half), t_on)
    assert abs(start - (t_half - t_on)) <= 0.5 / FOSC


def test_start_time_from_a_displaced_node_fails():
    t = jittered_time(2e-6)
    x = growing(t, 100e-9, 450e-9) + 0.3 * np.exp(-np.clip(t - 100e-9, 0, None) / 20e-9)
    with pytest.raises(MeasureError):
        oscillation.start_time(t, x, 100e-9)


def test_start_time_after_a_spike_and_an_excursion():
    t = jittered_time(2e-6)
    spike = 0.25 * np.exp(-(((t - 120e-9) / 3e-9) ** 2))
    excursion = -0.2 * np.exp(-(((t - 300e-9) / 80e-9) ** 2))
    x = growing(t, 100e-9, 700e-9) + np.where(t >= 100e-9, spike + excursion, 0)
    start = oscillation.start_time(t, x, 100e-9)
    assert abs(start - 600e-9) <= 0.5 / FOSC


def test_start_time_at_the_first_burst_when_the_envelope_dips_after_it():
    t = jittered_time(2.5e-6)
    burst = 0.5 * np.exp(-(((t - 600e-9) / 60e-9) ** 2))
    envelope = burst + 0.3 / (1 + np.exp(-(t - 1100e-9) / 40e-9))
    x = 0.9 + envelope * np.sin(2 * np.pi * FOSC * (t - 100e-9))
    start = oscillation.start_time(t, x, 100e-9)
    t_half = 600e-9 - 60e-9 * np.sqrt(np.log(0.5 / 0.15))
    assert abs(start - (t_half - 100e-9)) <= 0.5 / FOSC


def test_start_time_needs_settled_periods():
    t = jittered_time(500e-9)
    with pytest.raises(MeasureError):
        oscillation.start_time(t, growing(t, 100e-9, 300e-9), 100e-9)


def decaying(t, t_on, mean=0.9, peak=0.2, floor=3e-3, fall=300e-9):
    envelope = floor + (peak - floor) * np.exp(-np.clip(t - t_on - 200e-9, 0, None) / fall)
    envelope = np.where(t < t_on + 200e-9, peak * (t - t_on).clip(0) / 200e-9, envelope)
    return mean + envelope * np.sin(2 * np.pi * FOSC * (t - t_on))


def test_dying_oscillation_has_no_start_time():
    t = jittered_time(4e-6)
    with pytest.raises(MeasureError, match="dying"):
        oscillation.start_time(t, decaying(t, 100e-9), 100e-9)


def test_oscillation_still_falling_has_no_amplitude():
    t = jittered_time(2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        oscillation.amplitude(t, decaying(t, 100e-9, floor=0, fall=600e-9))


# COMMAND LINE
def test_command_line(tmp_path):
    t = jittered_time(2e-6)
    wrdata.write(tmp_path / "osc.txt", ("time", t), {"vout": growing(t, 200e-9, 600e-9)})
    result = run_module(["--file", "osc.txt", "--t-on", "200e-9"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["fosc_mhz", "start_ns"]
    assert values["fosc_mhz"] == pytest.approx(FOSC / 1e6, rel=1e-5)
    assert abs(values["start_ns"] - 400) <= 0.5e9 / FOSC


def test_command_line_dead_oscillation_fails(tmp_path):
    t = jittered_time(2e-6)
    wrdata.write(tmp_path / "osc.txt", ("time", t), {"vout": 0.9 + 1e-3 * np.exp(-t / 100e-9)})
    result = run_module(["--file", "osc.txt", "--t-on", "200e-9"], tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout

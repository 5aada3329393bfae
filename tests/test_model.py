import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import Biquad, ParameterError, Transadmittance, load
from model.biquad import im3_dbc, input_noise, thermal_current
from model import records
from model.figures import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GM, C1, C2 = 440e-6, 2.4e-12, 1.35e-12


def ideal(c1=C1, c2=C2, gm=GM):
    return Biquad(c1, gm, c2, 0.0, Transadmittance(gm), Transadmittance(gm))


# IDEAL OTAS
def test_ideal_natural_frequency_and_q():
    biquad = ideal()
    assert biquad.f0_hz() == pytest.approx(GM / math.sqrt(C1 * C2) / (2 * math.pi), rel=5e-3)
    assert biquad.q() == pytest.approx(math.sqrt(C1 / C2), rel=5e-3)


def test_swapped_capacitors_change_q():
    assert ideal(C2, C1).q() == pytest.approx(math.sqrt(C2 / C1), rel=5e-3)
    assert abs(ideal(C2, C1).q() / ideal().q() - 1) > 0.05


def test_ideal_cutoff_matches_the_second_order_formula():
    biquad = ideal()
    q = math.sqrt(C1 / C2)
    a = 1 - 1 / (2 * q ** 2)
    expected = biquad.f0_hz() * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert biquad.cutoff_hz() == pytest.approx(expected, rel=1e-4)


def test_ideal_transimpedance_is_two_over_gm():
    assert ideal().transimpedance_ohm() == pytest.approx(2 / GM, rel=1e-9)


def test_ideal_oscillation_at_w0():
    assert ideal().oscillation_hz() == pytest.approx(ideal().f0_hz(), rel=1e-9)


# LEAD AND LOSSES
def test_lead_lowers_q():
    tau = 0.07 / (2 * math.pi * 50e6)
    lead = Biquad(C1, GM, C2, 0.0, Transadmittance(GM, tau), Transadmittance(GM, tau))
    assert lead.q() < ideal().q()
    a1 = C2 * GM + 2 * GM ** 2 * tau
    a2 = C1 * C2 + GM ** 2 * tau ** 2
    assert lead.q() == pytest.approx(math.sqrt(GM ** 2 * a2) / a1, rel=1e-9)


def test_lead_form_through_one_reading():
    fitted = Transadmittance.from_phasor(complex(400e-6, 20e-6), 50e6)
    assert fitted.gm == pytest.approx(400e-6)
    assert fitted(2j * math.pi * 50e6) == pytest.approx(complex(400e-6, 20e-6))
    with pytest.raises(ValueError):
        Transadmittance.from_phasor(complex(-1e-6, 1e-6), 50e6)


def test_response_matches_the_two_port():
    g1, g2 = 480e-6, 12e-6
    gm1, gm3 = Transadmittance(430e-6, 300e-12), Transadmittance(435e-6, 200e-12)
    biquad = Biquad(C1, g1, C2, g2, gm1, gm3)
    f = 37e6
    s = 2j * math.pi * f
    y = np.array([[s * C1 + g1, gm3(s)], [-gm1(s), s * C2 + g2]])
    v1, vout = np.linalg.solve(y, [1.0, 0.0])
    assert complex(biquad.response(f)) == pytest.approx(vout, rel=1e-9)
    v1, vout = np.linalg.solve(y, [0.0, 1.0])
    assert complex(biquad.from_vout_node(f)) == pytest.approx(vout, rel=1e-9)


def test_unstable_biquad_has_no_cutoff():
    biquad = Biquad(C1, -100e-6, C2, 0.0, Transadmittance(GM), Transadmittance(GM))
    with pytest.raises(ValueError):
        biquad.cutoff_hz()


def test_oscillation_with_loss_at_vout():
    g2, tau = 20e-6, 100e-12
    biquad = Biquad(C1, -500e-6, C2, g2, Transadmittance(GM, tau), Transadmittance(GM, tau))
    g1 = -(C1 * g2 + 2 * GM ** 2 * tau) / C2
    w = math.sqrt((g1 * g2 + GM ** 2) / (C1 * C2 + GM ** 2 * tau ** 2))
    assert biquad.oscillation_hz() == pytest.approx(w / (2 * math.pi), rel=1e-9)
    s = 1j * w
    settled = Biquad(C1, g1, C2, g2, biquad.gm1, biquad.gm3)
    assert abs(settled.denominator(s)) < 1e-9 * GM ** 2


# NOISE
def test_mixer_noise_at_room_temperature():
    assert thermal_current(100e3, 27.0) == pytest.approx(0.4070e-12, rel=1e-3)


def test_noise_of_each_ota():
    biquad = ideal()
    assert input_noise(biquad, 10e6, (0, 3e-12, 0), 1e30, 27) == pytest.approx(3e-12, rel=1e-6)
    assert input_noise(biquad, 10e6, (0, 0, 3e-12), 1e30, 27) == pytest.approx(3e-12, rel=1e-6)
    refer = abs(complex(GM, 2 * math.pi * 10e6 * C1)) / GM
    assert input_noise(biquad, 10e6, (3e-12, 0, 0), 1e30, 27) == pytest.approx(3e-12 * refer, rel=1e-6)
    both = input_noise(biquad, 10e6, (0, 3e-12, 4e-12), 1e30, 27)
    assert both == pytest.approx(5e-12, rel=1e-6)


# DISTORTION
def flat(g2=0.0):
    """Capacitors small enough that the response is flat up to the tones."""
    return Biquad(1e-21, GM, 1e-21, g2, Transadmittance(GM), Transadmittance(GM))


def test_im3_of_ota3_alone():
    ratio = 2.0  # g3 / g1, 1/V^2
    amplitude = 0.075
    expected = 20 * math.log10(0.75 * ratio * amplitude ** 2)
    assert im3_dbc(flat(), (0, 0, ratio * GM), 10e6, 11e6, amplitude) == pytest.approx(expected, abs=0.01)
    # 6 dB more tone gives 12 dB more IM3 relative to it
    louder = im3_dbc(flat(), (0, 0, ratio * GM), 10e6, 11e6, 2 * amplitude)
    assert louder - expected == pytest.approx(20 * math.log10(4), abs=0.01)


def test_im3_of_ota1_alone_sees_v1():
    g2 = 0.1 * GM
    g3 = 2.0 * GM
    amplitude = 0.075
    v1 = g2 * amplitude / GM
    vout = 0.75 * g3 * v1 ** 3 * GM / (GM * g2 + GM ** 2)
    expected = 20 * math.log10(vout / amplitude)
    assert im3_dbc(flat(g2), (g3, 0, 0), 10e6, 11e6, amplitude) == pytest.approx(expected, abs=0.01)


def test_im3_takes_the_worse_product_in_either_order():
    biquad = Biquad(C1, GM, C2, 10e-6, Transadmittance(GM, 2e-10), Transadmittance(GM, 2e-10))
    g3 = (0.3 * GM, 0.5 * GM, 2.0 * GM)
    low = im3_dbc(biquad, g3, 10e6, 10e6 + 1e-3, 0.075)  # both products near 10 MHz
    forward = im3_dbc(biquad, g3, 10e6, 11e6, 0.075)
    backward = im3_dbc(biquad, g3, 11e6, 10e6, 0.075)
    assert forward == pytest.approx(backward, abs=1e-9)
    # The product at 12 MHz sits higher on the peaking response than the one at 9 MHz
    assert forward > low


# PARAMETER FILE
def test_parameter_file_gives_finite_figures():
    values = figures(load(CASES / "model_params.json"))
    assert all(math.isfinite(value) for value in values.values())
    assert 45 < values["fc_mhz"] < 55


def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def case():
    return json.loads((CASES / "model_params.json").read_text())


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    text = (CASES / "model_params.json").read_text()
    with pytest.raises(ParameterError):
        load(write(tmp_path, text[: len(text) // 2]))


@pytest.mark.parametrize("path, value", [
    (("filter", "c2"), None),
    (("ota3", "g3"), None),
    (("test", "gm1"), None),
    (("filter", "c1"), "2.4e-12"),
    (("filter", "g1"), float("nan")),
    (("ota1", "noise"), float("inf")),
    (("filter", "gm3"), [1e-4]),
    (("filter", "c2"), -1e-12),
])
def test_missing_or_bad_key_fails(tmp_path, path, value):
    data = case()
    table, key = path
    if value is None:
        del data[table][key]
    else:
        data[table][key] = value
    with pytest.raises(ParameterError):
        load(write(tmp_path, json.dumps(data, allow_nan=True)))


def test_unknown_key_fails(tmp_path):
    data = case()
    data["filter"]["c3"] = 1e-12
    with pytest.raises(ParameterError):
        load(write(tmp_path, data))


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model", str(tmp_path / "absent.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "fc_mhz" not in result.stdout


def test_command_prints_the_figures():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_params.json")],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ("fc_mhz", "q", "f0_mhz", "noise_pa_rthz", "im3_dbc", "fosc_mhz"):
        assert name in names


# BENCH PARSING
def test_caps_log_is_read_in_si_units():
    nodes = bench.nodes_from_caps((CASES / "model_caps.log").read_text())
    assert nodes["filter"]["c1"] == pytest.approx(2354.63e-15)
    assert nodes["filter"]["c2"] == pytest.approx(1325.38e-15)
    assert nodes["test"]["g1"] == pytest.approx(-516.517e-6)
    assert nodes["filter"]["g2"] == pytest.approx(26.3267e-6)
    assert nodes["filter"]["gm1"] == pytest.approx([427.997e-6, 36.1898e-6])
    assert nodes["test"]["gm3"] == pytest.approx([424.282e-6, 18.6869e-6])


@pytest.mark.parametrize("name", ["model_caps_nan.log", "model_caps_short.log"])
def test_caps_log_with_a_bad_or_missing_value_fails(name):
    with pytest.raises(MeasureError):
        bench.nodes_from_caps((CASES / name).read_text())


def test_odd_cubic_of_a_known_polynomial():
    v = np.linspace(-0.2, 0.2, 81)
    current = 4e-4 * v - 8e-4 * v ** 3 + 1e-3 * v ** 5 + 3e-6 + 2e-5 * v ** 2
    g1, g3 = bench.odd_cubic(v, current, 0.15)
    assert g1 == pytest.approx(4e-4, rel=1e-6)
    assert g3 == pytest.approx(-8e-4, rel=1e-4)


def test_odd_cubic_needs_the_whole_span():
    v = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasureError):
        bench.odd_cubic(v, 4e-4 * v, 0.15)


def test_lead_form_fits_an_exact_lead():
    freq = np.logspace(6, np.log10(200e6), 47)
    values = 430e-6 * (1 + 2j * np.pi * freq * 250e-12)
    assert bench.lead_fit_pct(freq, values, 50e6, (10e6, 100e6)) < 0.01  # log interpolation at 50 MHz
    lagging = values * np.exp(-2j * np.pi * freq * 1e-9)
    assert bench.lead_fit_pct(freq, lagging, 50e6, (10e6, 100e6)) > 2


def test_reading_outside_the_sweep_fails():
    freq = np.logspace(6, 8, 41)
    with pytest.raises(MeasureError):
        bench.at_frequency(freq, np.ones(41, dtype=complex), 300e6)


# RECORDS
def test_count_against_a_typical_factor():
    results = {"tt": {"fc_mhz": 50.0, "fosc_mhz": 40.0}, "ss": {"fc_mhz": 50.0, "fosc_mhz": 40.6}}
    factor, rows = records.counts(results, "tt")
    assert factor == pytest.approx(1.25)
    assert rows["tt"]["count"] == 80
    assert rows["ss"]["count"] == 81  # 81.2 periods in the gate
    assert rows["ss"]["predicted_mhz"] == pytest.approx(50.625)
    assert rows["ss"]["error_pct"] == pytest.approx(1.25)
    with pytest.raises(ParameterError):
        records.counts(results, "ff")


def test_level_at_the_im3_limit():
    assert records.level_at_limit(150, -46.0) == pytest.approx(150 * 10 ** (6 / 40))
    assert records.level_at_limit(150, -34.0) == pytest.approx(150 * 10 ** (-6 / 40))

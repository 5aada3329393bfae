import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, emit, run_cli, wrdata  # noqa: E402
from model.biquad import Transadmittance  # noqa: E402
from model.figures import figures  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402
from trimmed import CODES, Trim, echoed, environment, simulate  # noqa: E402

MIDDLE_CODE = 128
FREQUENCY_HZ = 50e6
NOISE_HZ = 10e6
MIXER_OHM = 100e3
CUBIC_SPAN_V = 0.15  # a side, the two-tone peak at OTA3's input
FIT_BAND_HZ = (10e6, 100e6)
POINT = ("v1_cm", "out_cm", "vn1", "vn3")
NODES = {"c1": "c1_dm_{mode}_ff", "c2": "c2_dm_{mode}_ff", "g1": "g1_dm_{mode}_us",
         "g2": "g2_dm_{mode}_us"}
LOOPS = {"gm1": "gm1_{mode}_{part}_us", "gm3": "gm3_{mode}_{part}_us"}
MODES = ("filter", "test")


def odd_cubic(v, i, span):
    """g1 and g3 of i = g1 v + g3 v^3 + g5 v^5, fitted to the odd part of a sweep over +/- span."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise MeasureError("sweep and current must be equal 1-D arrays")
    inside = np.abs(v) <= span * (1 + 1e-9)
    v, i = v[inside], i[inside]
    if np.count_nonzero(v > 0) < 4 or np.max(v) < 0.999 * span or np.min(v) > -0.999 * span:
        raise MeasureError(f"the sweep does not cover +/-{span:g} V")
    order = np.argsort(v)
    odd = (i - np.interp(-v, v[order], i[order])) / 2
    basis = np.column_stack([v, v ** 3, v ** 5])
    (g1, g3, _), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return float(g1), float(g3)


def at_frequency(freq, values, frequency):
    """A complex sweep read at one frequency, interpolated on a log scale."""
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    x = np.log10(freq)
    return complex(np.interp(np.log10(frequency), x, values.real),
                   np.interp(np.log10(frequency), x, values.imag))


def lead_fit_pct(freq, values, frequency, band):
    """Largest error of the lead form, fitted at one frequency, against the sweep in a band."""
    fitted = Transadmittance.from_phasor(at_frequency(freq, values, frequency), frequency)
    window = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(window) < 2:
        raise MeasureError("the sweep has too few points in the fit band")
    model = fitted(2j * np.pi * freq[window])
    return float(np.max(np.abs(model / values[window] - 1)) * 100)


# BLOCK RUNS
def operating_point(run_dir, code):
    return echoed(simulate("model_op.sp", run_dir, f"op_{code}", code=code), POINT)


def ota_blocks(run_dir, code, point):
    values = {name: f"{point[name]:.6f}" for name in POINT}
    stem = f"ota_{code}"
    text = simulate("model_ota.sp", run_dir, stem, code=code, **values)
    files = {}
    for name in ("forward", "reverse", "dc1", "dc2", "dc3"):
        path = run_dir / f"model_{name}.txt"
        files[name] = path.rename(run_dir / f"{stem}_{name}.txt")

    noise = echoed(text, [f"noise{k}" for k in (1, 2, 3)] + [f"noise{k}_hz" for k in (1, 2, 3)])
    for k in (1, 2, 3):
        if not math.isclose(noise[f"noise{k}_hz"], NOISE_HZ, rel_tol=1e-6):
            raise MeasureError(f"noise of OTA{k} read at {noise[f'noise{k}_hz']:g} Hz")

    freq, forward = wrdata.columns(files["forward"], 3, complex_vectors=True)
    reverse_freq, reverse = wrdata.columns(files["reverse"], 6, complex_vectors=True)
    if not np.array_equal(freq, reverse_freq):
        raise MeasureError("the forward and reverse sweeps differ in frequency")

    otas = {}
    for k in (1, 2, 3):
        v, (current,) = wrdata.columns(files[f"dc{k}"], 1, complex_vectors=False)
        g1, g3 = odd_cubic(v / 2, current, CUBIC_SPAN_V)
        otas[k] = {"forward": forward[k - 1], "reverse": reverse[k - 1], "output": reverse[k + 2],
                   "g1": g1, "g3": g3, "noise": noise[f"noise{k}"]}
    return freq, otas


def core_nodes(run_dir, code):
    return nodes_from_caps(simulate("caps.sp", run_dir, f"caps_{code}", code=code))


def nodes_from_caps(text):
    """Per side at 50 MHz in both modes: C and G at V1 and Vout, and the loop's transadmittances
    as [real, imaginary], in SI units, from the caps deck's log."""
    names = [name.format(mode=mode) for mode in MODES for name in NODES.values()]
    names += [name.format(mode=mode, part=part) for mode in MODES for name in LOOPS.values()
              for part in ("re", "im")]
    printed = echoed(text, names)
    nodes = {}
    for mode in MODES:
        nodes[mode] = {key: printed[name.format(mode=mode)] * (1e-15 if name.endswith("_ff") else 1e-6)
                       for key, name in NODES.items()}
        for key, name in LOOPS.items():
            nodes[mode][key] = [printed[name.format(mode=mode, part=part)] * 1e-6 for part in ("re", "im")]
    return nodes


def parameters_at(run_dir, code, name):
    """Block runs at one code, their parameter file model_NAME.json, and the model read back
    from it."""
    point = operating_point(run_dir, code)
    freq, otas = ota_blocks(run_dir, code, point)
    nodes = core_nodes(run_dir, code)
    data = {"frequency_hz": FREQUENCY_HZ, "temperature_c": float(environment("SIGNOFF_TEMP")),
            "mixer_ohm": MIXER_OHM, "filter": nodes["filter"], "test": nodes["test"]}
    for k, ota in otas.items():
        data[f"ota{k}"] = {
            "forward": pair(at_frequency(freq, ota["forward"], FREQUENCY_HZ)),
            "reverse": pair(at_frequency(freq, ota["reverse"], FREQUENCY_HZ)),
            "g3": ota["g3"],
            "noise": ota["noise"],
        }
    path = run_dir / f"model_{name}.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    try:
        parameters = load(path)
        values = figures(parameters)
    except (ParameterError, ValueError) as error:
        raise MeasureError(f"model at code {code}: {error}") from None
    return point, freq, otas, parameters, values


def pair(value):
    return [value.real, value.imag]


def trim_curve(run_dir, codes):
    """Model and transistors at each code given, with no trim search."""
    trim = Trim(run_dir)
    for code in codes:
        fc = parameters_at(run_dir, code, f"code{code}")[4]["fc_mhz"]
        transistor_fc = trim.cutoff(code) / 1e6
        emit(f"fc_code{code}_mhz", fc)
        emit(f"transistor_fc_code{code}_mhz", transistor_fc)
        emit(f"fc_error_code{code}_pct", abs(fc / transistor_fc - 1) * 100)


def codes_list(text):
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes") from None
    if not codes or any(not 0 <= code < CODES for code in codes) or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"codes must be distinct, from 0 to {CODES - 1}")
    return codes


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/model_bench.py")
    parser.add_argument("--codes", type=codes_list,
                        help="comma-separated codes: the trim curve at these codes instead of the trimmed code")
    args = parser.parse_args()

    run_dir = Path(environment("SIGNOFF_DIR"))
    if args.codes:
        trim_curve(run_dir, args.codes)
        return
    trim = Trim(run_dir)
    code = trim.search()
    transistor_fc = trim.cutoff(code)
    point, freq, otas, parameters, values = parameters_at(run_dir, code, "trimmed")

    emit("code", code)
    emit("transistor_fc_mhz", transistor_fc / 1e6)
    emit("fc_mhz", values["fc_mhz"])
    emit("fc_error_pct", abs(values["fc_mhz"] * 1e6 / transistor_fc - 1) * 100)
    for name in ("q", "f0_mhz", "transimpedance_kohm", "noise_pa_rthz", "im3_dbc", "fosc_mhz",
                 "fosc_ratio", "gm1_us", "gm3_us", "lead1_ps", "lead3_ps", "fc_blocks_mhz",
                 "q_blocks", "lead1_blocks_ps", "lead3_blocks_ps"):
        emit(name, values[name])

    # BLOCK FIGURES
    for name in POINT:
        emit(f"{name}_v", point[name])
    ota = otas[1]
    forward = at_frequency(freq, ota["forward"], FREQUENCY_HZ)
    emit("gm_us", abs(forward) * 1e6)
    emit("gm_deg", math.degrees(math.atan2(forward.imag, forward.real)))
    emit("go_us", at_frequency(freq, ota["output"], FREQUENCY_HZ).real * 1e6)
    emit("g3_ma_v3", ota["g3"] * 1e3)
    emit("g3_ratio_v2", ota["g3"] / ota["g1"])
    emit("ota_noise_pa_rthz", ota["noise"] * 1e12)
    for mode in MODES:
        nodes = parameters[mode]
        emit(f"c1_{mode}_ff", nodes["c1"] * 1e15)
        emit(f"c2_{mode}_ff", nodes["c2"] * 1e15)
        emit(f"g1_{mode}_us", nodes["g1"] * 1e6)
        emit(f"g2_{mode}_us", nodes["g2"] * 1e6)
    loop1 = otas[1]["forward"] - otas[3]["reverse"]
    loop3 = otas[3]["forward"] - otas[1]["reverse"]
    emit("lead_fit_pct", max(lead_fit_pct(freq, loop, FREQUENCY_HZ, FIT_BAND_HZ) for loop in (loop1, loop3)))

    # MIDDLE CODE
    if code == MIDDLE_CODE:
        middle = values
    else:
        middle = parameters_at(run_dir, MIDDLE_CODE, "middle")[4]
    transistor_mid = trim.cutoff(MIDDLE_CODE)
    emit("fc_mid_mhz", middle["fc_mhz"])
    emit("transistor_fc_mid_mhz", transistor_mid / 1e6)
    emit("fc_mid_error_pct", abs(middle["fc_mhz"] * 1e6 / transistor_mid - 1) * 100)


if __name__ == "__main__":
    run_cli(main)

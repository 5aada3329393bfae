import argparse
from pathlib import Path

import numpy as np

from measure import MeasureError, cutoff, emit, run_cli, run_dir, wrdata

SPAN = 2.4  # fit window, in cutoffs
MIN_POINTS = 6
ITERATIONS = 100
TOLERANCE = 1e-12


def _log_model(params, freq):
    """ln|H| and its derivatives by ln K, ln f0 and ln Q."""
    log_gain, log_f0, log_q = params
    x2 = (freq / np.exp(log_f0)) ** 2
    inverse_q2 = np.exp(-2 * log_q)
    denominator = (1 - x2) ** 2 + x2 * inverse_q2
    by_f0 = 4 * x2 * (1 - x2) - 2 * x2 * inverse_q2
    by_q = -2 * x2 * inverse_q2
    jacobian = np.column_stack([np.ones_like(freq), -0.5 * by_f0 / denominator,
                                -0.5 * by_q / denominator])
    return log_gain - 0.5 * np.log(denominator), jacobian


def _first_guess(freq, mag):
    # 1/|H|^2 = a + b f^2 + c f^4 is linear in a, b and c, and is weighted to relative error.
    weight = mag ** 2
    basis = np.column_stack([np.ones_like(freq), freq ** 2, freq ** 4]) * weight[:, None]
    scale = np.array([1.0, freq[-1] ** -2, freq[-1] ** -4])
    solution, *_ = np.linalg.lstsq(basis * scale, np.ones_like(freq), rcond=None)
    a, b, c = solution * scale
    if not (a > 0 and c > 0):
        raise MeasureError("the response does not fall as a two-pole low-pass in the fit window")
    inverse_q2 = b / np.sqrt(a * c) + 2
    if not inverse_q2 > 0:
        raise MeasureError("the response has no real Q in the fit window")
    return np.array([-0.5 * np.log(a), 0.25 * np.log(a / c), -0.5 * np.log(inverse_q2)])


def fit(freq, response, span=SPAN):
    """f0 (Hz), Q and K of K / sqrt((1 - x^2)^2 + (x/Q)^2), x = f/f0, fitted to ln|H| up to
    span times the -3 dB cutoff."""
    freq, mag = cutoff.magnitude(freq, response)
    fc = cutoff.fc_3db(freq, mag)
    inside = freq <= span * fc
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points up to {span} fc, {MIN_POINTS} needed")
    freq, target = freq[inside], np.log(mag[inside])

    # GAUSS-NEWTON ON ln|H|
    params = _first_guess(freq, np.exp(target))
    model, jacobian = _log_model(params, freq)
    cost = np.sum((target - model) ** 2)
    for _ in range(ITERATIONS):
        step, *_ = np.linalg.lstsq(jacobian, target - model, rcond=None)
        if np.max(np.abs(step)) < TOLERANCE:
            break
        shrink = 1.0
        while shrink > 1e-6:
            trial = params + shrink * step
            trial_model, trial_jacobian = _log_model(trial, freq)
            trial_cost = np.sum((target - trial_model) ** 2)
            if trial_cost <= cost:
                break
            shrink /= 2
        else:
            break
        params, model, jacobian, cost = trial, trial_model, trial_jacobian, trial_cost

    gain, f0, q = np.exp(params)
    if not all(np.isfinite([gain, f0, q])):
        raise MeasureError("the two-pole fit did not converge")
    return {"f0_hz": float(f0), "q": float(q), "gain": float(gain),
            "rms_error_db": float(20 / np.log(10) * np.sqrt(cost / len(freq)))}


def peaking_db(freq, response):
    """Largest gain over the lowest-frequency gain, in dB, or 0 with no peak."""
    _, mag = cutoff.magnitude(freq, response)
    return max(0.0, float(20 * np.log10(np.max(mag) / mag[0])))


def trimmed_code(fc_by_code, target_hz=cutoff.TARGET_HZ):
    """The code nearest the target, the lower one on a tie, as the trim bench picks it."""
    if not fc_by_code:
        raise MeasureError("no trim codes")
    return min(fc_by_code, key=lambda code: (abs(fc_by_code[code] - target_hz), code))


def from_record(path, span=SPAN):
    """Fit and peaking of a wrdata record holding one complex response."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    freq, (response,) = wrdata.columns(path, 1, complex_vectors=True)
    result = fit(freq, response, span)
    result["peaking_db"] = peaking_db(freq, response)
    result["fc_hz"] = float(cutoff.fc_3db(freq, response))
    return result


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.twopole")
    parser.add_argument("--dir", help="trim run folder (default $SIGNOFF_DIR, else the current one)")
    parser.add_argument("--code", type=int,
                        help="trim code whose record trim_CODE.txt is fitted (default: the trimmed code)")
    parser.add_argument("--codes", type=int, default=cutoff.CODE_COUNT, help="number of trim codes")
    parser.add_argument("--middle-code", type=int, default=cutoff.MIDDLE_CODE,
                        help="code whose cutoff is printed as fc_mid_mhz")
    parser.add_argument("--span", type=float, default=SPAN, help="fit window, in cutoffs")
    args = parser.parse_args()

    # Without a code the whole trim run is summed up, and its trimmed code is fitted
    directory = run_dir(args.dir)
    code = args.code
    if code is None:
        summary = cutoff.trim_summary(cutoff.read_trim_runs(directory, code_count=args.codes),
                                      middle_code=args.middle_code)
        for name in ("fc_mhz", "fc_mid_mhz", "step_pct"):
            emit(name, summary[name])
        code = summary["code"]
    result = from_record(directory / f"trim_{code}.txt", args.span)
    emit("code", code)
    emit("f0_mhz", result["f0_hz"] / 1e6)
    emit("q", result["q"])
    emit("gain", result["gain"])
    emit("peaking_db", result["peaking_db"])
    emit("rms_error_db", result["rms_error_db"])


if __name__ == "__main__":
    run_cli(main)

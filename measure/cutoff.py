import argparse
import re

import numpy as np

from measure import MeasureError, emit, run_cli, run_dir, wrdata

TARGET_HZ = 50e6
MIDDLE_CODE = 128
CODE_COUNT = 256
HALF_POWER_DB = 10 * np.log10(2)


def magnitude(freq, response):
    """Frequency and |response| as float arrays, checked to be one positive, rising sweep."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(response))
    if freq.ndim != 1 or freq.shape != mag.shape or len(freq) < 2:
        raise MeasureError("frequency and magnitude must be equal 1-D arrays of two or more points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    if not np.all(np.isfinite(mag)) or np.any(mag <= 0):
        raise MeasureError("magnitude must be finite and positive")
    return freq, mag


def fc_3db(freq, response):
    freq, mag = magnitude(freq, response)

    level_db = 20 * np.log10(mag)
    target_db = level_db[0] - HALF_POWER_DB
    below = np.nonzero(level_db < target_db)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB below its lowest-frequency level")

    k = below[0]
    log_low, log_high = np.log10(freq[k - 1]), np.log10(freq[k])
    fraction = (target_db - level_db[k - 1]) / (level_db[k] - level_db[k - 1])
    return 10 ** (log_low + fraction * (log_high - log_low))


def trim_summary(fc_by_code, target_hz=TARGET_HZ, middle_code=MIDDLE_CODE):
    if isinstance(fc_by_code, dict):
        codes = sorted(fc_by_code)
        if codes != list(range(len(codes))):
            raise MeasureError(f"trim codes are not contiguous from 0: {codes}")
        fc = np.array([fc_by_code[code] for code in codes], dtype=float)
    else:
        fc = np.asarray(fc_by_code, dtype=float)
    if fc.ndim != 1 or len(fc) < 2:
        raise MeasureError("need the cutoff of two or more codes")
    if not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise MeasureError("every cutoff must be finite and positive")
    if middle_code >= len(fc):
        raise MeasureError(f"middle code {middle_code} is beyond the last code {len(fc) - 1}")

    # Ties go to the lower code
    code = int(np.argmin(np.abs(fc - target_hz)))
    steps = np.abs(np.diff(fc)) / np.minimum(fc[:-1], fc[1:]) * 100
    return {
        "fc_mhz": fc[code] / 1e6,
        "fc_mid_mhz": fc[middle_code] / 1e6,
        "step_pct": float(np.max(steps)),
        "code": code,
    }


def read_trim_runs(directory, pattern="trim_*.txt", code_count=CODE_COUNT):
    if pattern.count("*") != 1:
        raise MeasureError(f"pattern {pattern!r} must hold exactly one '*' for the code")
    head, tail = pattern.split("*")
    name_format = re.compile(re.escape(head) + r"(\d+)" + re.escape(tail) + r"\Z")

    fc_by_code = {}
    for path in sorted(directory.glob(pattern)):
        match = name_format.match(path.name)
        if not match:
            raise MeasureError(f"{path}: no trim code in the file name")
        code = int(match.group(1))
        if code in fc_by_code:
            raise MeasureError(f"{path}: code {code} appears twice")
        freq, (response,) = wrdata.columns(path, 1)
        fc_by_code[code] = fc_3db(freq, response)

    missing = sorted(set(range(code_count)) - set(fc_by_code))
    extra = sorted(set(fc_by_code) - set(range(code_count)))
    if missing or extra:
        raise MeasureError(f"{directory}/{pattern}: codes missing {missing}, codes out of range {extra}")
    return fc_by_code


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.cutoff")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current one)")
    parser.add_argument("--pattern", default="trim_*.txt", help="file names, '*' stands for the code")
    parser.add_argument("--codes", type=int, default=CODE_COUNT, help="number of trim codes")
    parser.add_argument("--target-mhz", type=float, default=TARGET_HZ / 1e6)
    args = parser.parse_args()

    fc_by_code = read_trim_runs(run_dir(args.dir), args.pattern, args.codes)
    summary = trim_summary(fc_by_code, args.target_mhz * 1e6)
    for name in ("fc_mhz", "fc_mid_mhz", "step_pct", "code"):
        emit(name, summary[name])


if __name__ == "__main__":
    run_cli(main)

import argparse

import numpy as np

from measure import MeasureError, emit, in_dir, run_cli, run_dir, wrdata
from measure.loopgain import phase_margin, read_probe_runs

# Probe files written by the loop bench and the figure each gives.
# With the Vout link broken, V1 and Vout stay coupled through OTA1 and OTA3. At tt the loop bench
# finds T at -180 deg and |T| near 100 at DC, so the broken system is unstable on its own, while
# at ss and ff T starts at 0 deg. Both close into a stable loop (T then encircles -1 once
# counter-clockwise in the first case), so the sign of T at DC picks the reference and the margin
# is read as usual. The sign is printed beside each margin.
LOOPS = {
    "v1_0": "pm_v1_deg",
    "out_0": "pm_out_deg",
    "v1_1": "pm_v1_test_deg",
    "out_1": "pm_out_test_deg",
    "v1_2": "pm_v1_settled_deg",
    "out_2": "pm_out_settled_deg",
}

# The settled runs hold the level loop's o at its mean over the last 400 ns of the bench's
# transient. If that mean still moves against the 400 ns before it, the operating point is not the
# settled one.
SETTLED_DRIFT_V = 0.01


def settled_level(path):
    """o's held level and V1's peak differential amplitude, checked to have settled."""
    _, data = wrdata.read(path)
    try:
        early, late, peak, trough = (float(data[name][0]) for name in ("o_early", "o_late", "v1_peak", "v1_trough"))
    except KeyError as missing:
        raise MeasureError(f"{path}: no vector {missing}") from None
    if abs(late - early) > SETTLED_DRIFT_V:
        raise MeasureError(f"o moved from {early:.4f} to {late:.4f} V between the last two 400 ns windows")
    return late, (peak - trough) / 2


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.cmloop")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current one)")
    args = parser.parse_args()
    directory = run_dir(args.dir)
    # An unsettled level leaves the held runs at no known operating point, so their two figures
    # are not given and their rows have no value; the other four loops do not use o's level.
    try:
        level, amplitude = settled_level(in_dir(directory, "settled.txt"))
    except MeasureError as reason:
        print(f"settled runs not measured: {reason}")
        loops = {stem: name for stem, name in LOOPS.items() if not stem.endswith("_2")}
    else:
        emit("o_settled_v", level)
        emit("v1_settled_mv", 1e3 * amplitude)
        loops = LOOPS
    for stem, name in loops.items():
        freq, loop_gain = read_probe_runs(in_dir(directory, f"{stem}_v.txt"), in_dir(directory, f"{stem}_i.txt"))
        # A common-mode loop under unity gain at DC does not hold its node at all, so it has no
        # margin to offer and is given 0, which fails the row. A vn that steers nothing gives T = 0.
        if abs(loop_gain[0]) < 1:
            print(f"{name}: |T| is {abs(loop_gain[0]):.3g} at {freq[0]:.3g} Hz, the loop does not regulate")
            emit(name, 0.0)
            continue
        emit(name.replace("pm_", "dc_gain_").replace("_deg", "_db"), 20 * np.log10(abs(loop_gain[0])))
        margin, unity_hz = phase_margin(freq, loop_gain, dc_phase=None)
        emit(name, margin)
        emit(name.replace("pm_", "dc_sign_").replace("_deg", ""), 1 if loop_gain[0].real > 0 else -1)
        emit(name.replace("pm_", "fu_").replace("_deg", "_mhz"), unity_hz / 1e6)


if __name__ == "__main__":
    run_cli(main)

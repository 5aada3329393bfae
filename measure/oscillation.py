import argparse

import numpy as np

from measure import MeasureError, emit, in_dir, run_cli, run_dir, time_record, wrdata

PERIODS = 20

# A settled envelope moves by less than this share of its mean over the last periods
SETTLED_SPREAD = 0.2

# An oscillation whose settled envelope is under this share of its peak is dying, not started
DECAY_SHARE = 0.1

# Longest gap between rising edges, in settled periods, that still counts as a period
PERIOD_GAP = 1.5


def rising_crossings(t, x, level):
    t, x = time_record(t, x)
    k = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    fraction = (level - x[k]) / (x[k + 1] - x[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def _last_edges(edges, periods):
    if periods < 1:
        raise MeasureError(f"need at least one period, not {periods}")
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, {periods + 1} needed for {periods} periods")
    return edges[-periods - 1:]


def frequency(t, x, level, periods=PERIODS):
    last = _last_edges(rising_crossings(t, x, level), periods)
    return periods / (last[-1] - last[0])


def settled_level(t, x, periods=PERIODS):
    """Mean of x over the last whole periods, found from a first guess at mid-swing."""
    t, x = time_record(t, x)
    late = t >= t[0] + (t[-1] - t[0]) / 2
    guess = (np.max(x[late]) + np.min(x[late])) / 2
    last = _last_edges(rising_crossings(t, x, guess), periods)

    inside = (t >= last[0]) & (t <= last[-1])
    return np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def settled_envelope(t, x, periods=PERIODS):
    """Settled mean, and the peak of |x - mean| in each of the last whole periods."""
    t, x = time_record(t, x)
    mean = settled_level(t, x, periods)
    last = _last_edges(rising_crossings(t, x, mean), periods)
    deviation = np.abs(x - mean)
    envelope = []
    for k in range(periods):
        window = (t >= last[k]) & (t < last[k + 1])
        if not np.any(window):
            raise MeasureError("a settled period holds no sample")
        envelope.append(np.max(deviation[window]))
    envelope = np.array(envelope)
    spread = (np.max(envelope) - np.min(envelope)) / np.mean(envelope)
    if spread > SETTLED_SPREAD:
        raise MeasureError(f"the envelope moves by {100 * spread:.0f}% over the last {periods} "
                           "periods, so the oscillation has not settled")
    return mean, envelope


def amplitude(t, x, periods=PERIODS):
    """Settled peak amplitude about the mean, averaged over the last whole periods."""
    return float(np.mean(settled_envelope(t, x, periods)[1]))


def start_time(t, x, t_on, periods=PERIODS):
    """Time from t_on until |x - mean| first reaches half the settled envelope."""
    t, x = time_record(t, x)
    if not t[0] <= t_on < t[-1]:
        raise MeasureError(f"t_on {t_on:g} s is outside the record")
    after = t >= t_on
    t, x = t[after], x[after]

    # SETTLED ENVELOPE
    mean, envelope = settled_envelope(t, x, periods)
    deviation = np.abs(x - mean)
    half = np.mean(envelope) / 2
    if not half > 0:
        raise MeasureError("settled amplitude is zero")
    peak = np.max(deviation)
    if 2 * half < DECAY_SHARE * peak:
        raise MeasureError(f"the envelope settles at {2 * half:.3g}, under {DECAY_SHARE:g} of its "
                           f"peak {peak:.3g}, so the oscillation is dying")

    # FIRST WHOLE PERIOD AT HALF AMPLITUDE
    # A node already at half amplitude when test mode is asserted is a displaced operating point,
    # not a start, so it gets no answer. A spike or a slow excursion after t_on can pass half the
    # settled amplitude with no oscillation around it, so the start is looked for only inside a
    # period, between rising edges less than 1.5 settled periods apart.
    if deviation[0] >= half:
        raise MeasureError(f"the node is {deviation[0]:.3g} from its settled mean at t_on")
    edges = rising_crossings(t, x, mean)
    last = _last_edges(edges, periods)
    period = (last[-1] - last[0]) / periods
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin > PERIOD_GAP * period:
            continue
        reached = np.nonzero((t >= begin) & (t < end) & (deviation >= half))[0]
        if len(reached):
            first = reached[0]
            break
    else:
        raise MeasureError("no whole period reaches half the settled amplitude")
    fraction = (half - deviation[first - 1]) / (deviation[first] - deviation[first - 1])
    return t[first - 1] + fraction * (t[first] - t[first - 1]) - t_on


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.oscillation")
    parser.add_argument("--file", required=True, help="wrdata of time and the oscillating node")
    parser.add_argument("--t-on", type=float, required=True, help="time test mode is asserted (s)")
    parser.add_argument("--level", type=float, help="edge level (default the settled mean)")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current one)")
    args = parser.parse_args()

    t, (x,) = wrdata.columns(in_dir(run_dir(args.dir), args.file), 1, complex_vectors=False)
    after = t >= args.t_on
    level = settled_level(t[after], x[after], args.periods) if args.level is None else args.level
    emit("fosc_mhz", frequency(t, x, level, args.periods) / 1e6)
    emit("start_ns", start_time(t, x, args.t_on, args.periods) * 1e9)


if __name__ == "__main__":
    run_cli(main)

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.counter import GATE_S, count_error_pct
from model.biquad import im3_dbc
from model.figures import TONES_HZ, biquad, figures
from model.parameters import ParameterError, load

TONES_MV = (50, 75, 100, 125, 150, 200, 250, 300)  # peak differential, each tone
IM3_LIMIT_DBC = -40.0


def labelled(items):
    """LABEL=FILE pairs, in the order given."""
    pairs = []
    for item in items:
        label, sep, path = item.partition("=")
        if not sep or not label or not path:
            raise ParameterError(f"{item!r} is not LABEL=FILE")
        pairs.append((label, load(path)))
    return pairs


def level_at_limit(level, im3):
    """Tone level at which IM3 reaches the limit, from IM3 at one level. A cubic gives 2 dB of
    IM3 for each dB of tone."""
    return level * 10 ** ((IM3_LIMIT_DBC - im3) / 40)


def im3_record(pairs):
    print("IM3 (dBc) against the level of each tone (mV peak differential), model")
    print("corner " + " ".join(f"{level:>7}" for level in TONES_MV) + "  level at -40 dBc (mV)")
    for label, parameters in pairs:
        g3 = [parameters[name]["g3"] for name in ("ota1", "ota2", "ota3")]
        filter_mode = biquad(parameters)
        values = [im3_dbc(filter_mode, g3, *TONES_HZ, level / 2e3) for level in TONES_MV]
        at_limit = level_at_limit(150, im3_dbc(filter_mode, g3, *TONES_HZ, 0.075))
        print(f"{label:<6} " + " ".join(f"{value:7.2f}" for value in values) + f"  {at_limit:7.1f}")


def trim_record(pairs):
    print("cutoff (MHz) against code, model")
    for label, parameters in pairs:
        print(f"{label:<12} {figures(parameters)['fc_mhz']:8.3f}")


def counts(results, typical):
    """Count of the test-mode oscillation over the gate and the cutoff it predicts, with the
    factor fixed at the typical corner from the unquantised frequency. results maps a label to
    the model's fc_mhz and fosc_mhz."""
    if typical not in results:
        raise ParameterError(f"no corner {typical!r} for the factor")
    factor = results[typical]["fc_mhz"] / results[typical]["fosc_mhz"]
    rows = {}
    for label, values in results.items():
        count = math.floor(values["fosc_mhz"] * 1e6 * GATE_S)
        rows[label] = {"count": count, "predicted_mhz": factor * count / GATE_S / 1e6,
                       "error_pct": count_error_pct(count, factor, values["fc_mhz"] * 1e6)}
    return factor, rows


def count_record(pairs, typical):
    results = {label: figures(parameters) for label, parameters in pairs}
    factor, rows = counts(results, typical)
    print(f"count against cutoff, model; factor fc/fosc {factor:.4f} from {typical}")
    print("corner        fc    fosc  fosc/fc  count  predicted  error %")
    for label, values in results.items():
        row = rows[label]
        print(f"{label:<10} {values['fc_mhz']:6.2f}  {values['fosc_mhz']:6.2f}  {values['fosc_ratio']:7.4f}"
              f"  {row['count']:5d}  {row['predicted_mhz']:9.2f}  {row['error_pct']:7.2f}")
    ratios = np.array([values["fosc_ratio"] for values in results.values()])
    print(f"spread of fosc/fc: {(ratios.max() / ratios.min() - 1) * 100:.2f}%")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    commands = parser.add_subparsers(dest="record", required=True)
    for name in ("im3", "trim", "count"):
        command = commands.add_parser(name)
        command.add_argument("files", nargs="+", help="LABEL=FILE, parameter files of the model bench")
        if name == "count":
            command.add_argument("--typical", default="tt", help="label whose ratio fixes the factor")
    args = parser.parse_args()
    try:
        pairs = labelled(args.files)
        if args.record == "im3":
            im3_record(pairs)
        elif args.record == "trim":
            trim_record(pairs)
        else:
            count_record(pairs, args.typical)
    except (ParameterError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

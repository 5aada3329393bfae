import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, emit, run_cli, wrdata  # noqa: E402
from measure import count_factor, counter, cutoff, oscillation, spectrum, startmargin  # noqa: E402

TARGET_HZ = 50e6
CODES = 256
FACTOR_FILE = ROOT / "benches" / "count_factor.txt"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; run this through signoff")
    return value


def echoed(text, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {match.group(2)} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def compose(deck, run_dir, stem, params, drop=None):
    """The deck with the corner's header and netlist, absolute includes and the given params.
    Lines that hold the text drop are left out."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    out = [lines[0], f".include {environment('SIGNOFF_HEADER')}",
           f".include {environment('SIGNOFF_NETLIST')}"]
    for line in lines[1:]:
        if drop and drop in line:
            continue
        include = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {ROOT / include.group(1)}"
        line = re.sub(r'simulation="(?!/)', f'simulation="{ROOT}/', line)
        param = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if param and param.group(1) in params:
            line = f".param {param.group(1)}={params[param.group(1)]}"
        out.append(line)
    path = run_dir / f"{stem}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(deck, run_dir, stem, drop=None, **params):
    return run(compose(deck, run_dir, stem, params, drop), run_dir, stem)


def run(path, run_dir, stem):
    log = run_dir / f"{stem}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise MeasureError(f"{log}: ngspice failed ({status}): {'; '.join(errors[:3])}")
    return text


class Trim:
    """Cutoff of each code tried, from the whole circuit's AC response."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.fc = {}
        self.response = {}

    def cutoff(self, code):
        if code not in self.fc:
            stem = f"ac_{code}"
            simulate("ac.sp", self.run_dir, stem, code=code)
            freq, (vout,) = wrdata.columns(self.run_dir / "ac.txt", 1)
            (self.run_dir / "ac.txt").rename(self.run_dir / f"{stem}.txt")
            self.fc[code] = cutoff.fc_3db(freq, vout)
            self.response[code] = (freq, vout)
        return self.fc[code]

    def search(self):
        low, high = 0, CODES - 1
        if self.cutoff(high) < TARGET_HZ:
            best = high
        elif self.cutoff(low) >= TARGET_HZ:
            best = low
        else:
            while high - low > 1:
                middle = (low + high) // 2
                if self.cutoff(middle) < TARGET_HZ:
                    low = middle
                else:
                    high = middle
            best = high

        # Neighbour check guards against a step that is not monotonic
        candidates = [c for c in (best - 1, best, best + 1) if 0 <= c < CODES]
        return min(candidates, key=lambda c: (abs(self.cutoff(c) - TARGET_HZ), c))


def gain_at(freq, response, f):
    return float(np.interp(np.log10(f), np.log10(freq), np.abs(response)))


# BENCHES
def filter_bench(run_dir, code, trim):
    simulate("filter.sp", run_dir, "filter", code=code)
    t, (vout,) = wrdata.columns(run_dir / "filter.txt", 1)
    emit("rejection_db", spectrum.rejection_db(t, vout, 5e6, 150e6, 0.6e-6))


def noise_bench(run_dir, code, trim):
    simulate("noise.sp", run_dir, "noise", code=code)
    scale, data = wrdata.read(run_dir / "noise.txt")
    freq = data[scale]
    density = data["inoise_spectrum"]
    emit("in_pa_rthz", float(np.interp(np.log10(10e6), np.log10(freq), density)) * 1e12)


def im3_bench(run_dir, code, trim):
    freq, response = trim.response[code]
    # 150 mV peak differential output for each tone, from the passband gain at 10 MHz
    amplitude = 0.15 / gain_at(freq, response, 10.5e6)
    # The saturation margins probe the OTAs' devices by name, which an extracted core has lost.
    named = core_has_otas(Path(environment("SIGNOFF_NETLIST")).read_text())
    simulate("im3.sp", run_dir, "im3", drop=None if named else "@m.", code=code, amp=f"{amplitude:.6e}")
    t, (vout,) = wrdata.columns(run_dir / "im3.txt", 1)
    emit("im3_dbc", spectrum.im3_dbc(t, vout, 10e6, 11e6, 1e-6))
    emit("tone_mv", np.min(spectrum.tone_amplitudes(t, vout, [10e6, 11e6], 1e-6)) * 1e3)
    if named:
        for name, value in saturation_margins(run_dir, 1e-6).items():
            emit(name, value)


def core_has_otas(netlist):
    """Whether the netlist's biquad_core instantiates the ota subcircuit, as the schematic does."""
    body = re.search(r"^\.subckt\s+biquad_core\b(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError("the netlist has no biquad_core")
    return re.search(r"^x\S*\s.*\sota\s*$", body.group(1), re.IGNORECASE | re.MULTILINE) is not None


GROUPS = {"nin": ("xmn1", "xmn2"), "pin": ("xmp1", "xmp2"), "ntail": ("xmtn1", "xmtn2"),
          "ptail": ("xmtp1", "xmtp2", "xmsp1", "xmsp2")}


def saturation_margins(run_dir, start):
    """Smallest |Vds| - |Vdsat| of each OTA's device group over the record, in mV."""
    margins = {}
    for ota in ("xo1", "xo2", "xo3"):
        for group, devices in GROUPS.items():
            worst = None
            for device in devices:
                t, (vds, vdsat) = wrdata.columns(run_dir / f"margin_{ota}_{device}.txt", 2)
                window = t >= start
                if not window.any():
                    raise MeasureError(f"margin record of {ota}.{device} ends before {start:g} s")
                margin = np.min(np.abs(vds[window]) - np.abs(vdsat[window]))
                worst = margin if worst is None else min(worst, margin)
            margins[f"margin_{ota[1:]}_{group}_mv"] = worst * 1e3
    return margins


def gain_bench(run_dir, code, trim):
    text = simulate("otagain.sp", run_dir, "otagain", code=code)
    names = {"gain_db_mode0": "filter_db", "gain_db_mode1": "test_db"}
    found = {}
    for line in text.splitlines():
        match = re.match(r"(gain_db_mode[01]) = (\S+)$", line.strip())
        if match:
            found[names[match.group(1)]] = float(match.group(2))
    if set(found) != set(names.values()):
        raise MeasureError(f"otagain run printed {sorted(found)}, not both modes")
    for name in ("filter_db", "test_db"):
        emit(name, found[name])


def testmode_bench(run_dir, code, trim, noise_pa_rthz):
    simulate("testmode.sp", run_dir, "testmode", code=code, noise=f"{noise_pa_rthz:.4g}e-12")
    fc = trim.cutoff(code)
    (run_dir / "trimmed_fc_hz.txt").write_text(f"{fc:.9e}\n")
    t, (vout,) = wrdata.columns(run_dir / "vout.txt", 1)
    emit("start_ns", oscillation.start_time(t, vout, T_ON) * 1e9)
    edge_t, (osc,) = wrdata.columns(run_dir / "osc.txt", 1)
    vdd = float(environment("SIGNOFF_VDD"))
    fosc = oscillation.frequency(edge_t, osc, vdd / 2)
    emit("fosc_mhz", fosc / 1e6)
    emit("fc_mhz", fc / 1e6)
    emit("fosc_ratio", fosc / fc)
    t, (v1,) = wrdata.columns(run_dir / "v1.txt", 1)
    emit("v1_amp_mv", oscillation.amplitude(t, v1) * 1e3)
    _, vectors = wrdata.columns(run_dir / "count.txt", 1 + counter.BITS)
    count = counter.decode(vectors[0][-1], [v[-1] for v in vectors[1:]], vdd)
    emit("count", count)
    factor = count_factor.load(FACTOR_FILE)
    emit("error_pct", abs(counter.count_error_pct(count, factor, fc)))


T_ON = 0.5e-6


CAPS = ("c1_dm_filter_ff", "c1_dm_test_ff", "c1_dm_change_pct", "c2_dm_filter_ff", "c2_dm_test_ff",
        "c2_dm_change_pct", "c1_cm_filter_ff", "c1_cm_test_ff", "c2_cm_filter_ff", "c2_cm_test_ff")


def caps_bench(run_dir, code, trim):
    printed = echoed(simulate("caps.sp", run_dir, "caps", code=code), CAPS)
    for name in CAPS:
        emit(name, printed[name])


def startmargin_bench(run_dir, code, trim):
    simulate("startmargin.sp", run_dir, "startmargin", code=code)
    margin, crossing_hz, gm = startmargin.from_runs(run_dir)
    emit("margin", margin)
    emit("crossing_mhz", crossing_hz / 1e6)
    emit("gm2_us", abs(gm) * 1e6)
    emit("gm2_deg", np.degrees(np.angle(gm)))


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/trimmed.py")
    parser.add_argument("bench", choices=["filter", "noise", "im3", "gain", "testmode",
                                          "startmargin", "caps"])
    parser.add_argument("--noise-pa-rthz", type=float, default=10.0,
                        help="input noise density that sizes the test-mode start current")
    args = parser.parse_args()

    run_dir = Path(environment("SIGNOFF_DIR"))
    trim = Trim(run_dir)
    code = trim.search()
    emit("code", code)
    if args.bench == "filter":
        filter_bench(run_dir, code, trim)
    elif args.bench == "noise":
        noise_bench(run_dir, code, trim)
    elif args.bench == "im3":
        im3_bench(run_dir, code, trim)
    elif args.bench == "gain":
        gain_bench(run_dir, code, trim)
    elif args.bench == "caps":
        caps_bench(run_dir, code, trim)
    elif args.bench == "startmargin":
        startmargin_bench(run_dir, code, trim)
    else:
        testmode_bench(run_dir, code, trim, args.noise_pa_rthz)


if __name__ == "__main__":
    run_cli(main)

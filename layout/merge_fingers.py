import re
import sys
from pathlib import Path

# Magic writes every finger of a MOS as its own device, so the drawn core has about 1,200 of them
# against 150 multi-finger devices in the schematic, and a transient ran about eight times slower.
# Fingers of one model and length that share gate, body and the pair of diffusion nets are joined
# into one device with nf fingers, summed width and summed junction areas and perimeters. Every
# capacitor and every other line is kept as it is.

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    words = line.split()
    if len(words) < 7 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            return None
        params[key.lower()] = value
    if set(params) - set(SUMMED) - {"l"} or "w" not in params or "l" not in params:
        return None
    drain, gate, source, body, model = words[1:6]
    return drain, gate, source, body, model, params


def merge(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in Magic's netlist")
    groups = {}
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, body, model, params = device
        low, high = sorted((drain, source))
        if (low, high) != (drain, source):
            params = dict(params, ad=params.get("as", "0"), pd=params.get("ps", "0"),
                          **{"as": params.get("ad", "0"), "ps": params.get("pd", "0")})
        key = (model, params["l"], gate, body, low, high)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(params)

    merged = []
    for index, item in enumerate(out):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, length, gate, body, drain, source = item
        fingers = groups[item]
        sums = {name: sum(number(finger.get(name, "0")) for finger in fingers) for name in SUMMED}
        nf = f" nf={len(fingers)}" if len(fingers) > 1 else ""
        merged.append(f"XF{index} {drain} {gate} {source} {body} {model} l={length} w={sums['w']:.6g}{nf} "
                      + " ".join(f"{name}={sums[name]:.6g}" for name in SUMMED[1:]))
    return "\n".join(merged) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source = Path(sys.argv[1])
    text = source.read_text()
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        sys.exit(f"{source}: no subckt")
    Path(sys.argv[2]).write_text(merge(text))


if __name__ == "__main__":
    main()

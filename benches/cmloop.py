import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, run_cli  # noqa: E402
from trimmed import compose, environment, run  # noqa: E402

TOP = ROOT / "cells" / "tafbiquad.spice"
CORE = ROOT / "cells" / "biquad_core.spice"

# Each common-mode loop starts at the vn that senses its node, OTA1's for V1 and OTA3's for Vout,
# and the bench cuts every link from that vn to the amplifiers it steers. The open top is made from
# the product's own top netlist each run, so a wrong link there is what the bench measures.
SENSES = {"v1": "vn1", "out": "vn3"}
AMPLIFIERS = ("cm1", "cm2", "cm3")


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt(lines, name):
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            end = next((j for j in range(k, len(lines)) if lines[j].lower().startswith(".ends")), None)
            if end is None:
                raise MeasureError(f"subckt {name} has no .ends")
            return words[2:], lines[k + 1:end]
    raise MeasureError(f"no subckt {name}")


def open_top(top_text, core_text):
    """The top subckt with each loop's link cut and both sides brought out as ports."""
    top_ports, body = subckt(cards(top_text), "tafbiquad")
    core_ports, _ = subckt(cards(core_text), "biquad_core")
    cores = [k for k, line in enumerate(body) if line.split()[-1].lower() == "biquad_core"]
    if len(cores) != 1:
        raise MeasureError(f"expected one biquad_core in the top, found {len(cores)}")
    words = body[cores[0]].split()
    nets = words[1:-1]
    if len(nets) != len(core_ports):
        raise MeasureError(f"biquad_core has {len(core_ports)} ports, the top connects {len(nets)}")

    sense_nets = {loop: nets[core_ports.index(port)] for loop, port in SENSES.items()}
    if len(set(sense_nets.values())) != len(sense_nets):
        raise MeasureError(f"the sense nodes share a net: {sense_nets}")
    steered = {}
    for loop, net in sense_nets.items():
        steered[loop] = [port for port in AMPLIFIERS if nets[core_ports.index(port)] == net]
        for port in steered[loop]:
            nets[core_ports.index(port)] = f"link_{loop}"
    rename = {net: f"sense_{loop}" for loop, net in sense_nets.items()}

    def renamed(line):
        return " ".join(rename.get(word, word) for word in line.split())

    out = [".subckt tafbiquad_open " + " ".join(top_ports) + " sense_v1 sense_out link_v1 link_out"]
    for k, line in enumerate(body):
        if k == cores[0]:
            line = " ".join([words[0]] + nets + [words[-1]])
        out.append(renamed(line))
    out.append(".ends tafbiquad_open")
    return "\n".join(out) + "\n", steered


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    text, steered = open_top(TOP.read_text(), CORE.read_text())
    for loop, ports in steered.items():
        print(f"{loop} loop steers {' '.join(ports) or 'nothing'}")
    deck = compose("cmloop.sp", run_dir, "cmloop", {})
    title, rest = deck.read_text().split("\n", 1)
    deck.write_text(f"{title}\n{text}{rest}")
    run(deck, run_dir, "cmloop")
    status = subprocess.run([sys.executable, "-m", "measure.cmloop", "--dir", str(run_dir)],
                            cwd=ROOT).returncode
    if status != 0:
        raise MeasureError("the loop measurement failed")


if __name__ == "__main__":
    run_cli(main)

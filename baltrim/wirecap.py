"""Wire capacitance on the macro's ibn and in (command bench `wirecap` in signoff/macro.toml, no corners).

Reads the whole macro's extraction ($SIGNOFF_NETLIST, Magic's capacitors) and prints the capacitance on a
net, the sum of every capacitor with a terminal on it (to the substrate and to other nets):

  ibn_wire_ff   ibn in the whole macro: the bias's own wiring, the wire from the bias to the core, the core's
  ibn_core_ff   ibn in tia_core's own extraction (`signoff extract signoff/tia_core.toml`, into this run's
                folder)
  ibn_bias_ff   ibn in the bias's own extraction (`signoff extract signoff/bias.toml`, likewise), so that
                ibn_wire_ff less ibn_core_ff and ibn_bias_ff is the wire between the blocks
  in_wire_ff    in in the whole macro: the core's in and its line to the pin

ibn charges about 2 pF of sink gates from 10 uA: every 200 fF on it adds about 8 ns to the wake (review
R29). Exits non-zero when a net is missing, a capacitor's line doesn't parse, or the extraction fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def farads(word):
    match = VALUE.match(word)
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise ValueError(f"not a capacitance: {word}")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def net_capacitance(path, cell):
    """{net: farads} over the capacitors of subcircuit `cell` in an extracted netlist."""
    caps, inside, seen = {}, False, False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"{path}: a capacitor without a value: {raw}")
            value = farads(words[3])
            for net in words[1:3]:
                caps[net] = caps.get(net, 0.0) + value
    if not seen:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return caps


def figure(caps, net, source):
    if net not in caps:
        raise ValueError(f"no capacitance on {net} in {source}")
    return caps[net] * 1e15


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    macro = net_capacitance(netlist, "baltrim")
    blocks = {}
    for cell in ("tia_core", "bias"):
        run = subprocess.run(["signoff", "extract", f"signoff/{cell}.toml", cell, "--to", str(folder / cell)],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"{cell}'s extraction failed:\n{run.stdout}{run.stderr}")
        path = folder / cell / f"{cell}.spice"
        blocks[cell] = figure(net_capacitance(path, cell), "ibn", path)
    print(f"ibn_wire_ff = {figure(macro, 'ibn', netlist):.2f}")
    print(f"ibn_core_ff = {blocks['tia_core']:.2f}")
    print(f"ibn_bias_ff = {blocks['bias']:.2f}")
    print(f"in_wire_ff = {figure(macro, 'in', netlist):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        sys.exit(1)

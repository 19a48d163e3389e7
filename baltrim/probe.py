"""The macro with its loop opened for the loop-gain probe: subcircuit baltrim_probe.

The drawn macro joins the feedback network's far end (tia_core's fb) to out inside the cell, so the loop
has no pin at which a probe could break it. The benches that probe the loop (trimmed, model) add to their
copy of the netlist a subcircuit baltrim_probe: baltrim with one more port, fb, last, and the feedback
network's terminals on out moved to it, so that a probe between out and fb breaks Rf and Cf together, as
tia_core's own fb pin lets the core bench do.

  schematic   baltrim.sp's tia_core instance, `xc ... out out ...`, gets fb as its sixth node.
  extraction  flat: every device with a terminal on out whose other terminals reach the feedback network
              (a net of its instance, xc_x4_*: the trim switches, their wells and the Rf units at the fb
              end) or the input (Cf, the MIM capacitor from out to in) has that terminal moved to fb, as
              have the drawn well diode on out (out has no well of its own: it is the LSB switch's, on fb)
              and Magic's coupling capacitance from out to in and to the network's own nets (the network
              is all that joins out to in: in the core's own extraction that coupling is fb's). Magic's
              other capacitance on out stays on out: the probe sits at the network's own devices.

A netlist without baltrim, or where Cf and the Rf units (or the schematic's tia_core) are not found on
out, is an error.
"""

from .wells import span

CELL = "baltrim"
PROBE = "baltrim_probe"
FEEDBACK = "xc_x4_"      # the feedback network's nets in the flat extraction (instance xc, its x4)


def _joined(lines):
    """Lines with their '+' continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _nodes(words):
    """A device line's nodes and model (x lines: every word before the first key=value but the last)."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    return plain[:-1], plain[-1]


def opened(body):
    """The body's lines with the feedback network's terminals moved from out to fb; (lines, the models of
    the devices moved, one entry a device)."""
    schematic = any(line.split()[:1] and line.split()[0].lower() == "xc" for line in body)
    result, moved = [], []
    for line in body:
        words = line.split()
        if (not schematic and words and words[0][0] in "cC" and "out" in words[1:3]
                and any(n == "in" or n.startswith(FEEDBACK) for n in words[1:3])):
            words = [words[0]] + ["fb" if w == "out" else w for w in words[1:3]] + words[3:]
            moved.append("coupling")
            result.append(" ".join(words))
            continue
        if not words or words[0][0] not in "xX" or "out" not in words:
            result.append(line)
            continue
        nodes, model = _nodes(words)
        others = {n for n in nodes if n != "out"}
        if schematic and words[0].lower() == "xc" and model == "tia_core" and nodes[4:6] == ["out", "out"]:
            words[6] = "fb"
            moved.append(model)
        elif model == "ddnwpsub" or (not schematic and (any(n.startswith(FEEDBACK) for n in others)
                                                        or (model == "cap_cmim" and "in" in others))):
            words = [words[0]] + ["fb" if w == "out" else w for w in words[1:1 + len(nodes)]] \
                + words[1 + len(nodes):]
            moved.append(model)
        result.append(" ".join(words))
    return result, moved


def with_probe(text):
    """The netlist text with baltrim_probe after it."""
    lines = _joined(text.splitlines())
    start, end = span(lines, CELL)
    head = lines[start].split()
    if "fb" in head[2:]:
        raise ValueError(f"{CELL} already has a port fb")
    body, moved = opened(lines[start + 1:end])
    kinds = set(moved)
    if not ({"tia_core"} <= kinds or {"cap_cmim", "rppd"} <= kinds):
        raise ValueError(f"the feedback network's terminals on out not found in {CELL} (moved: "
                         f"{', '.join(sorted(kinds)) or 'none'}): Cf and the Rf units at the fb end belong there")
    cell = [f"* {CELL} with its loop opened at the feedback network for the probe ({len(moved)} devices moved "
            "from out to fb, baltrim/probe.py)", f".subckt {PROBE} {' '.join(head[2:])} fb", *body,
            f".ends {PROBE}"]
    return "\n".join(lines + cell) + "\n"

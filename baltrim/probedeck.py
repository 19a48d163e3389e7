"""A plain deck on the macro with its loop opened: a command bench for the decks that need fb.

    python3 -m baltrim.probedeck benches/loopcheck.sp

The drawn macro joins the feedback network's far end to out inside the cell, so a deck that breaks the
loop there (the probe's agreement with an open loop) instantiates baltrim_probe (baltrim/probe.py: the
macro with one more port, fb, last). The sign-off tool hands a command bench the corner's header and the
macro's netlist; this script writes the run's deck from them: the header, the netlist's copy with the
macro's drawn wells and baltrim_probe (trimmed.bench_netlist), then the deck's own lines. The deck itself
names no model library, cell or corner parameter (its .lib, .include and `.param vdd`/`vref` lines are
refused), and reaches a net inside a baltrim_probe instance by its schematic path (xp.xc.n1), which this
script writes as the flat extraction names it (xp.xc_n1) on an extracted run.

It runs the deck in $SIGNOFF_DIR (one ngspice run, one thread) and prints the deck's `name = number`
lines (its echo lines). Any ngspice error, a failed operating point that became a transient one, or a
deck that prints no figure exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

from . import probe, trimmed, wells

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def instances(deck):
    """The deck's instances of baltrim_probe."""
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == probe.PROBE:
            names.append(words[0])
    return names


def refused(deck):
    """The deck's lines that the sign-off tool's header and netlist supply."""
    return [line for line in deck.splitlines()
            if re.match(r"(?i)\s*\.(lib|include|inc)\b", line)
            or re.match(r"(?i)\s*\.param\s+(vdd|vref)\s*=", line)]


def flat(deck, names):
    """The deck with each inner net of the instances `names` by its flat name (xp.xc.n1 -> xp.xc_n1)."""
    for name in names:
        deck = re.sub(rf"\b({re.escape(name)})\.([\w.]+)", lambda m: f"{m[1]}.{m[2].replace('.', '_')}", deck)
    return deck


def deck_text(deck, header, netlist):
    """The run's deck: the header, the netlist, the deck's lines after its title."""
    if refused(deck):
        raise ValueError(f"the deck names what the tool supplies: {refused(deck)[0].strip()}")
    names = instances(deck)
    if not names:
        raise ValueError(f"the deck has no instance of {probe.PROBE}")
    _, _, body = deck.partition("\n")
    if not wells.is_schematic(Path(netlist).read_text()):
        body = flat(body, names)
    return f"{deck.splitlines()[0]}\n{header}\n.include \"{netlist}\"\n{body}"


def figures(log):
    found = [line.strip() for line in log.splitlines() if FIGURE.match(line.strip())]
    if not found:
        raise RuntimeError("the deck printed no figure")
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    netlist = trimmed.bench_netlist(env["SIGNOFF_NETLIST"], folder)
    deck = deck_text(Path(argv[1]).read_text(), Path(env["SIGNOFF_HEADER"]).read_text(), netlist)
    log = trimmed.run_ngspice(folder, Path(argv[1]).stem, deck)
    print("\n".join(figures(log)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"probedeck: {error}", file=sys.stderr)
        sys.exit(1)

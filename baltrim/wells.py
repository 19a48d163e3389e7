"""The drawn n-wells of the macro in the netlists that the command benches write (trimmed, model, the trim
yield).

`make gds` writes build/gds/baltrim.wells (layout/wells.py): each n-well that is not on vdd, its net in
the whole extraction and in the schematic, its area and perimeter. Neither Magic's extraction nor the PSP
model carries their capacitance to the substrate, so a command bench copies $SIGNOFF_NETLIST into its run
folder with the kit's ddnwpsub diode for each well inside baltrim, before its .ends, and includes the
copy. On the flat extraction a well's net is its flat name (xc_x4_c0); on the schematic (signoff sim
--schematic) the same diode goes on the same net by its hierarchical name (xc.x4.c0), so that the
schematic, which has no well junction either, is loaded alike. A missing, empty or garbled table is an
error.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "gds" / "baltrim.wells"
CELL = "baltrim"


def read(path=TABLE):
    """[(extracted net, schematic net, area um2, perimeter um)] of the table. Raises ValueError for a
    missing, empty or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: `make gds` writes it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            area, perimeter = float(words[2]), float(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not 'net schematic_net area_um2 perimeter_um': {line[:60]}") from None
        if not (0 < area < 1e5 and 0 < perimeter < 1e4):
            raise ValueError(f"{path}:{number}: a well of {area} um2 and {perimeter} um")
        rows.append((words[0], words[1], area, perimeter))
    if not rows:
        raise ValueError(f"{path} holds no well")
    return rows


def diode_lines(rows, schematic):
    """One ddnwpsub a well, inside the macro: first pin the well's net, second the substrate (vss)."""
    return [f"xdw{k} {row[1] if schematic else row[0]} vss ddnwpsub ab={row[2]:.4f}e-12 pb={row[3]:.4f}e-6"
            for k, row in enumerate(rows, 1)]


def is_schematic(netlist_text):
    """The netlist is the schematic (the blocks' subcircuits), not the flat extraction."""
    return bool(re.search(r"(?im)^\.subckt\s+stage2\b", netlist_text))


def span(lines, cell=CELL):
    """The line numbers of the cell's .subckt and of its .ends. Raises ValueError where either is missing."""
    start = next((k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise ValueError(f"the netlist holds no .subckt {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise ValueError(f"the netlist's {cell} has no .ends")
    return start, end


def with_wells(text, rows):
    """The netlist text with the wells' diodes inside baltrim, before its .ends. Each well's net must be one
    of baltrim's: a port or a node of its body (extraction), or an instance's inner net (schematic)."""
    lines = text.splitlines()
    start, end = span(lines)
    body = [line.split() for line in lines[start + 1:end] if line.strip() and line[0] not in "*+"]
    ports = lines[start].split()[2:]
    nodes = set(ports) | {word for words in body for word in words[1:] if "=" not in word}
    instances = {words[0].lower() for words in body if words[0].lower().startswith("x")}
    schematic = is_schematic(text)
    for extracted, hierarchical, _, _ in rows:
        if schematic:
            prefix = hierarchical.split(".")[0].lower()
            known = hierarchical in ports if "." not in hierarchical else prefix in instances
            if not known and hierarchical not in nodes:
                raise ValueError(f"well net {hierarchical} is not a net of the schematic's {CELL}")
        elif extracted not in nodes:
            raise ValueError(f"well net {extracted} is not a net of the extracted {CELL}")
    added = [f"* the drawn n-wells off vdd ({TABLE.relative_to(ROOT)}, baltrim/wells.py)"]
    return "\n".join(lines[:end] + added + diode_lines(rows, schematic) + lines[end:]) + "\n"

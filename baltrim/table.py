"""A results table from the sign-off tool's spec/values.csv: one line a row, one column a corner.

    python3 -m baltrim.table build/signoff/baltrim/spec/values.csv [build/signoff/baltrim/netlists]

Mismatch samples of a corner (where "CORNER sample N") are shown as their least to greatest value. The last
column is the tool's word for the row's netlist. Given the run's netlists folder, it names each cell's
source instead, from the tool's file names there (CELL.schematic.spice: the schematic; CELL.spice: the
extraction): the tool says "schematic" for a bench with any schematic cell in it, so that row gets every
cell of the run, and "configured" for one with none, so that row gets the extracted cells only.
"""

import csv
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


def read(path):
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the first line is not {','.join(HEADER)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ValueError(f"{path}, line {number}: {len(line)} fields")
        row, where, value, unit, netlist = line
        corner, _, sample = where.partition(" sample ")
        entry = rows.setdefault(row, {"unit": unit, "netlists": set(), "corners": {}})
        entry["netlists"].add(netlist)
        entry["corners"].setdefault(corner, []).append((sample, float(value)))
    return rows


def cell(values):
    if len(values) == 1 and not values[0][0]:
        return f"{values[0][1]:.4g}"
    numbers = [value for _, value in values]
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"


def sources(folder):
    """{cell: "schematic" or "extracted"} from the netlist files that the tool wrote for the run."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cell, _, kind = path.name[:-len(".spice")].partition(".")
        if kind not in ("", "schematic"):
            raise ValueError(f"{path.name}: not a netlist name that the tool writes")
        found[cell] = kind or "extracted"
    if not found:
        raise ValueError(f"{folder}: no netlist")
    return found


def label(netlists, cells):
    if cells is None:
        return ", ".join(sorted(netlists))
    if netlists == {"schematic"}:
        return ", ".join(f"{cell} {kind}" for cell, kind in cells.items())
    if netlists == {"configured"}:
        return ", ".join(f"{cell} extracted" for cell, kind in cells.items() if kind == "extracted")
    return ", ".join(sorted(netlists))


def markdown(rows, cells=None):
    corners = list(dict.fromkeys(corner for entry in rows.values() for corner in entry["corners"]))
    lines = ["| Row | Unit | " + " | ".join(corners) + " | From |", "|---" * (len(corners) + 3) + "|"]
    for row, entry in rows.items():
        values = [cell(entry["corners"][c]) if c in entry["corners"] else "-" for c in corners]
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(values) + f" | {label(entry['netlists'], cells)} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(markdown(read(Path(argv[0])), sources(argv[1]) if len(argv) == 2 else None))
    except (OSError, ValueError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

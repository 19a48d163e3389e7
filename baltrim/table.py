"""A results table from the sign-off tool's spec/values.csv: one line a row, one column a corner.

    python3 -m baltrim.table build/signoff/baltrim/spec/values.csv [build/signoff/baltrim/netlists]

    python3 -m baltrim.table --datasheet RUN build/signoff/baltrim/spec/values.csv build/signoff/baltrim/netlists

Mismatch samples of a corner (where "CORNER sample N") are shown as their least to greatest value. The last
column is the tool's word for the row's netlist, marked as the model's for a figure of the `model` bench
(the rows' figures read from signoff/baltrim.toml). Given the run's netlists folder, it names each cell's
source instead, from the tool's file names there (CELL.schematic.spice: the schematic; CELL.spice: the
extraction): the tool says "schematic" for a bench with any schematic cell in it, so that row gets every
cell of the run, and "configured" for one with none, so that row gets the extracted cells only.

With --datasheet, the datasheet's table of electrical characteristics instead: one line for each row of the
configuration (signoff/baltrim.toml and the limits file it includes), its least value, the tt value and its
greatest value over every corner and mismatch sample of the run, its limit, where its figure comes from
(the model for a figure of the `model` bench) and RUN, the run's name.
"""

import csv
import sys
import tomllib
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


def markdown(rows, cells=None, figures=None):
    """figures: {row: its [[spec]] figure}, so that a figure of the `model` bench is marked as the model's."""
    figures = figures or {}
    corners = list(dict.fromkeys(corner for entry in rows.values() for corner in entry["corners"]))
    lines = ["| Row | Unit | " + " | ".join(corners) + " | From |", "|---" * (len(corners) + 3) + "|"]
    for row, entry in rows.items():
        values = [cell(entry["corners"][c]) if c in entry["corners"] else "-" for c in corners]
        source = label(entry["netlists"], cells)
        source = f"model (blocks: {source})" if figures.get(row, "").startswith("model.") else source
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(values) + f" | {source} |")
    return "\n".join(lines)


def limits(config):
    """[(row, its [[spec]] table)] of a configuration and the files that it includes, included first."""
    path = Path(config)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found += limits(included)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise ValueError(f"{path}: a [[spec]] without a name or a figure")
        found.append((spec["name"], spec))
    return found


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise ValueError(f"row {spec['name']}: no min and no max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else (
        f">= {low:g}" if low is not None else f"<= {high:g}")
    return text + (" (stretch)" if spec.get("stretch") else "")


def over_text(corners):
    samples = {corner: sum(1 for sample, _ in values if sample) for corner, values in corners.items()}
    if not any(samples.values()):
        return next(iter(corners)) if len(corners) == 1 else f"{len(corners)} corners"
    counts = set(samples.values())
    if len(counts) == 1:
        where = "tt" if list(corners) == ["tt"] else f"each of {len(corners)} corners"
        return f"{counts.pop()} samples at {where}"
    return ", ".join(f"{count} at {corner}" for corner, count in samples.items())


def datasheet(rows, specs, cells, run, values_path, command="make plots"):
    """The datasheet's table: every configured row with min, typ (tt), max, limit, source and run."""
    names = [name for name, _ in specs]
    stray = [row for row in rows if row not in names]
    if stray:
        raise ValueError(f"rows in the values that the configuration does not hold: {', '.join(stray)}")
    lines = [f"<!-- generated by `{command}` (baltrim/table.py) from {values_path} and the netlists of "
             f"{run}; do not edit by hand -->",
             "| Row | Min | Typ (tt) | Max | Unit | Limit | Over | From | Run |", "|---" * 9 + "|"]
    for name, spec in specs:
        unit = spec.get("unit", "")
        if name not in rows:
            lines.append(f"| {name} | - | - | - | {unit} | {limit_text(spec)} | no figure in this run | - | {run} |")
            continue
        entry = rows[name]
        # a row judged at listed corners only (idd_awake at tt) takes no figure from the others
        corners = {corner: values for corner, values in entry["corners"].items()
                   if corner in spec.get("corners", entry["corners"])}
        if not corners:
            raise ValueError(f"row {name}: no figure at its corners {', '.join(spec['corners'])}")
        values = [value for corner in corners.values() for _, value in corner]
        typical = [value for sample, value in corners.get("tt", []) if not sample]
        # a model figure: the Verilog-A model, its parameters from block simulations of these cells
        source = label(entry["netlists"], cells)
        source = f"model (blocks: {source})" if spec["figure"].startswith("model.") else source
        lines.append(f"| {name} | {min(values):.4g} | {f'{typical[0]:.4g}' if typical else '-'} | "
                     f"{max(values):.4g} | {entry['unit']} | {limit_text(spec)} | {over_text(corners)} | "
                     f"{source} | {run} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--datasheet"]:
        if len(argv) != 4:
            print(__doc__, file=sys.stderr)
            return 2
        try:
            print(datasheet(read(Path(argv[2])), limits("signoff/baltrim.toml"), sources(argv[3]), argv[1], argv[2],
                            "python3 -m baltrim.table --datasheet"))
        except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
            print(f"table: error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = {name: spec["figure"] for name, spec in limits("signoff/baltrim.toml")}
        print(markdown(read(Path(argv[0])), sources(argv[1]) if len(argv) == 2 else None, figures))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

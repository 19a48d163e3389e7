"""Results tables of Baltrim: every row of the sign-off configuration against the figures its benches
printed, one column for each corner.

    python3 -m baltrim.results SPEC_DIR [SPEC_DIR ...] [--config signoff/baltrim.toml] [--corners tt,...]
                               [--only-run] [--need ROW,ROW]

SPEC_DIR is a folder that the sign-off tool leaves, holding BENCH/CORNER/ run folders: after `signoff run`,
build/signoff/baltrim/spec; after `signoff sim CONFIG BENCH`, build/signoff/baltrim.sim.BENCH/spec. Every
figure is read as its bench printed it (`name = number` in run.log, post.log or command.log), from the
schematic (the netlists under spice/, no layout extracted yet). Where SPEC_DIR's parent holds the tool's
report.json, the row's verdict is copied from it; this table judges nothing itself.

A row whose bench has no run folder at all reads "not built", one that did not run at a corner "not run"
(or "-" where the row is judged at fewer corners); a run folder that printed no line for the figure reads
"none printed". A line `name = text` that is not a finite number, a row's figure printed twice with two
values, a run folder with no log, or a row named with --need that has no figure at one of the corners asked
for (and judged there) is an error (exit 1).
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOGS = ("run.log", "post.log", "command.log")
TWICE = None   # a name printed with two values in one run folder
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def rows_of(config):
    """The [[spec]] rows of CONFIG and of every file it includes, in order: (name, figure, limit, unit,
    stretch, corners)."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    root = config.parent.parent
    rows = []
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += rows_of(root / inc)
    for spec in data.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"<= {spec['max']:g}")
        rows.append({
            "name": spec["name"],
            "figure": spec["figure"],
            "limit": " and ".join(bounds),
            "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch", False)),
            "corners": tuple(spec.get("corners", CORNERS)),
            "samples": spec.get("samples"),
        })
    return rows


def read_figures(run):
    """{name: value} of every `name = number` line that the run folder's logs hold."""
    logs = [run / name for name in LOGS if (run / name).is_file()]
    if not logs:
        raise ValueError(f"{run}: no log ({', '.join(LOGS)})")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                number = float(text)
            except ValueError:
                raise ValueError(f"{log}: '{line.strip()}' is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{log}: '{line.strip()}' is not a finite number")
            # a deck may reuse a measure's name for its own steps; only a row's figure must be printed once
            figures[name] = number if figures.get(name, number) == number else TWICE
    return figures


def collect(spec_dirs):
    """{bench: {run name: {figure: value}}} over every SPEC_DIR."""
    found = {}
    for spec_dir in spec_dirs:
        spec_dir = Path(spec_dir)
        if not spec_dir.is_dir():
            raise ValueError(f"{spec_dir}: no such folder")
        for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
            for run in sorted(p for p in bench.iterdir() if p.is_dir()):
                found.setdefault(bench.name, {})[run.name] = read_figures(run)
    return found


def pending_rows(path="signoff/pending"):
    """The row names that signoff/pending lists as open (keys baltrim:spec:ROW)."""
    path = Path(path)
    if not path.is_file():
        return set()
    rows = set()
    for line in path.read_text().splitlines():
        match = re.match(r"^baltrim:spec:(\w+)\s", line)
        if match:
            rows.add(match.group(1))
    return rows


def verdicts(spec_dirs, pending=frozenset()):
    """{row: status} from the tool's report.json beside a SPEC_DIR, where there is one; a failed row that
    signoff/pending lists reads "open (signoff/pending)"."""
    out = {}
    for spec_dir in spec_dirs:
        report = Path(spec_dir).parent / "report.json"
        if not report.is_file():
            continue
        data = json.loads(report.read_text())
        for item in data.get("checks", {}).get("spec", {}).get("items", []):
            if item["status"] == "pass":
                out[item["name"]] = "met"
            else:
                out[item["name"]] = "open (signoff/pending)" if item["name"] in pending else "not met"
        for note in data.get("checks", {}).get("spec", {}).get("notes", []):
            match = re.match(r"stretch row (\w+), (\w+)", note)
            if match:
                out[match.group(1)] = f"stretch, {match.group(2)}"
    return out


def cell(runs, corner, name, samples):
    """The figure at one corner as text: the value, the range over mismatch samples, or why none."""
    if samples:
        values = [figs[name] for run, figs in runs.items() if run.startswith(f"{corner}_sample_") and name in figs]
        if TWICE in values:
            raise ValueError(f"{corner} samples: {name} printed twice with two values")
        tried = [run for run in runs if run.startswith(f"{corner}_sample_")]
        if not tried:
            return None, "-"
        if len(values) < len(tried):
            return None, "none printed"
        return values, f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
    if corner not in runs:
        return None, "not run"
    if name not in runs[corner]:
        return None, "none printed"
    value = runs[corner][name]
    if value is TWICE:
        raise ValueError(f"{corner}: {name} printed twice with two values")
    return [value], f"{value:.4g}"


def table(rows, found, status, corners=CORNERS, only_run=False):
    """Markdown lines of the results table; also the (row, corner) pairs, judged there, that have no figure."""
    head = ["Row", "Limit", "Unit"] + list(corners) + ["Sign-off"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    silent = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        runs = found.get(bench, {})
        if only_run and not runs:
            continue
        texts = []
        for corner in corners:
            values, text = cell(runs, corner, name, row["samples"])
            if not runs:
                text = "not built"
                silent.append((row["name"], corner))
            if text in ("none printed", "not run") and corner in row["corners"]:
                silent.append((row["name"], corner))
            if corner not in row["corners"]:
                text = "-" if values is None else text + " (not judged)"
            texts.append(text)
        if not runs:
            verdict = status.get(row["name"], "not built (signoff/pending)")
        else:
            verdict = status.get(row["name"], "stretch" if row["stretch"] else "no report")
        limit = row["limit"] + (" (stretch)" if row["stretch"] else "")
        lines.append("| " + " | ".join([row["name"], limit, row["unit"]] + texts + [verdict]) + " |")
    return lines, silent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec_dirs", nargs="+")
    parser.add_argument("--config", default="signoff/baltrim.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only-run", action="store_true", help="leave out rows whose bench did not run")
    parser.add_argument("--need", default="", help="ROW,ROW: rows that must have a figure at every corner asked for")
    args = parser.parse_args(argv)
    try:
        rows = rows_of(args.config)
        found = collect(args.spec_dirs)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"results: {err}", file=sys.stderr)
        return 1
    status = verdicts(args.spec_dirs, pending_rows())
    try:
        lines, silent = table(rows, found, status, tuple(args.corners.split(",")), args.only_run)
    except ValueError as err:
        print(f"results: {err}", file=sys.stderr)
        return 1
    print("Figures from the schematic (transistors, estimated wire loads; no extracted layout yet).")
    print("'-': the row is judged at fewer corners (or on mismatch samples at tt only) and did not run there.")
    print()
    print("\n".join(lines))
    missing = [(row, corner) for row, corner in silent if row in args.need.split(",")]
    for row, corner in missing:
        print(f"results: row {row} has no figure at {corner}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

"""Production-trim yield on the Verilog-A model over process and mismatch samples.

    python3 -m baltrim.trim_yield --netlist CELLS [--samples N] [--trim-condition-only] [-j N] [--out DIR]
    python3 -m baltrim.trim_yield --summarize DIR/samples.csv

Sample s (seed s, s = 1..N) is one draw of process and mismatch. Its model parameters come from its own
block simulations (baltrim.model) at 27 C and 1.2 V and at the four supply and temperature corners; the
tester's one measurement is the model's Zt at code 16 at 27 C and 1.2 V; baltrim.trim.pick_code picks the
code or rejects the part; the model then gives Zt at code 16 (before) and at the picked code (after) at every
condition, with Rf at that code from the sample's own network run at every code. Results go to
DIR/samples.csv (one row a sample, with its largest ngspice run's peak memory) and DIR/summary.txt (with the
largest of the run). The command exits non-zero when any sample failed, with the reason in its row: a run
that failed, or an operating point that is not the awake state (baltrim.trimmed.check_state).
"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import datetime
import math
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

from . import trim, trimmed
from .model import VREF_V
from .trim import MID_CODE, TARGET_DB, TOLERANCE_DB
from .trimmed import TRIM_TEMP_C, TRIM_VDD_V, run_bench, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "build/signoff/baltrim/spec/model/tt/cells.spice"
DEFAULT_OUT = ROOT / "build/trim_yield"

SEEDS = range(1, 201)
TRIM_CONDITION = (TRIM_TEMP_C, TRIM_VDD_V)
CONDITIONS = [TRIM_CONDITION, (85.0, 1.08), (0.0, 1.08), (0.0, 1.32), (85.0, 1.32)]
STATUSES = ("ok", "rejected", "failed")

# The kit's typical libraries, as the sign-off tool's headers list them: (corner file, typical section)
KIT_LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def label(condition):
    temp_c, vdd_v = condition
    return f"t{temp_c:g}_v{vdd_v:.2f}"


LABELS = [label(c) for c in CONDITIONS]
COLUMNS = (["seed", "status", "zt16_db", "code"]
           + [f"{when}_{name}_db" for name in LABELS for when in ("before", "after")]
           + ["zt16_transistors_db", "sample_s", "peak_mb", "note"])


# ---- headers ----------------------------------------------------------------------------------------------

def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's model libraries can't be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise RuntimeError(f"{folder}: no such folder")
    return folder


def library_sections(path):
    """{section: [its lines]} of a kit corner file (.LIB name ... .ENDL)."""
    sections, name = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".LIB":
            name = words[1]
            sections[name] = []
        elif words and words[0].upper() == ".ENDL":
            name = None
        elif name is not None and words and not words[0].startswith("*"):
            sections[name].append(line.strip())
    return sections


def _includes(lines):
    return [line.split(None, 1)[1].strip().strip('"') for line in lines if line.lower().startswith(".include")]


def statistical_section(path, typical, folder):
    """Model lines that draw the process spread and the mismatch together for one kit library.

    The kit's TYPICAL_stat section sets the process parameters' means, draws them in its *_stat.lib (one
    draw a run, shared by every device) and then includes the same models as TYPICAL, which draw nothing
    per device; its TYPICAL_mismatch section includes models that draw each device on its own. We take the
    _stat section with its models replaced by the _mismatch section's. A library with no _mismatch section
    (the diodes) is taken as its _stat section."""
    sections = library_sections(path)
    for name in (typical, typical + "_stat"):
        if name not in sections:
            raise ValueError(f"{path}: no section {name}")
    stat, plain = sections[typical + "_stat"], sections[typical]
    other = [line for line in stat if not line.lower().startswith((".param", ".include"))]
    if other:
        raise ValueError(f"{path}, section {typical}_stat: a line that is neither .param nor .include: {other[0]}")
    drawn = [name for name in _includes(stat) if name not in _includes(plain)]
    if not drawn:
        raise ValueError(f"{path}, section {typical}_stat includes nothing that {typical} does not: no draw")
    mismatch = sections.get(typical + "_mismatch")
    if mismatch is None:
        includes, note = _includes(stat), f"{typical}_stat"
    else:
        includes = drawn + _includes(mismatch)
        note = f"{typical}_stat with the models of {typical}_mismatch"
    lines = [f"* {Path(path).name} {note}"]
    lines += [line for line in stat if line.lower().startswith(".param")]
    lines += [f".include {Path(folder) / name}" for name in includes]
    return lines


def statistical_models(folder=None):
    folder = Path(folder) if folder else models_folder()
    lines = []
    for name, typical in KIT_LIBRARIES:
        lines += statistical_section(folder / name, typical, folder)
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]


def stat_only_models(folder=None):
    """The kit's own _stat libraries as they stand (process spread only): for the draw check."""
    folder = Path(folder) if folder else models_folder()
    return [f".lib {folder / name} {typical}_stat" for name, typical in KIT_LIBRARIES]


def write_header(seed, temp_c=TRIM_CONDITION[0], vdd_v=TRIM_CONDITION[1], models=None):
    """One sample's header: process and mismatch drawn by seed, one .temp, the supply and vref."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"the seed must be a positive integer, not {seed!r}")
    for name, number in (("temperature", temp_c), ("supply", vdd_v)):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"the {name} is not a finite number: {number!r}")
    models = statistical_models() if models is None else models
    return "\n".join([f"* trim yield sample {seed}: process and mismatch"] + list(models) + [
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {temp_c:g}",
        f".param vdd={vdd_v:g}",
        f".param vref={VREF_V:g}",
    ]) + "\n"


# ---- the draw check -------------------------------------------------------------------------------------

# Two copies of each device kind that the netlist uses, biased alike: the relative difference of each pair
# shows a device-to-device draw, the absolute values show the run's process draw.
DRAW_CIRCUIT = """\
vdd vdd 0 1.2
vg g 0 0.6
vn1 vdd n1 0
vn2 vdd n2 0
xn1 n1 g 0 0 sg13_lv_nmos w=1u l=0.13u
xn2 n2 g 0 0 sg13_lv_nmos w=1u l=0.13u
vp1 p1 0 0
vp2 p2 0 0
xp1 p1 g vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 p2 g vdd vdd sg13_lv_pmos w=1u l=0.13u
vr1 vdd r1 0
vr2 vdd r2 0
xr1 r1 0 0 rppd w=2u l=3.49u b=0
xr2 r2 0 0 rppd w=2u l=3.49u b=0
vh1 vdd h1 0
vh2 vdd h2 0
xh1 h1 0 0 rhigh w=1u l=5u b=0
xh2 h2 0 0 rhigh w=1u l=5u b=0
va a 0 dc 0 ac 1
vc1 a c1 0
vc2 a c2 0
xc1 c1 0 cap_cmim w=10u l=10u
xc2 c2 0 cap_cmim w=10u l=10u
.control
set num_threads=1
op
let nmos = i(vn1)
let pmos = i(vp1)
let rppd = i(vr1)
let rhigh = i(vh1)
let nmos_pair = i(vn1) / i(vn2) - 1
let pmos_pair = i(vp1) / i(vp2) - 1
let rppd_pair = i(vr1) / i(vr2) - 1
let rhigh_pair = i(vh1) / i(vh2) - 1
{echo_op}
ac lin 1 1meg 1meg
let cmim = mag(i(vc1))
let cmim_pair = mag(i(vc1)) / mag(i(vc2)) - 1
{echo_ac}
.endc
.end
"""
DRAW_DEVICES = ("nmos", "pmos", "rppd", "rhigh", "cmim")


def _draw_run(folder, name, models, seed):
    from .trimmed import value
    def echo(names):
        return "\n".join(f'echo "{n} = $&{n}"\necho "{n}_pair = $&{n}_pair"' for n in names)
    circuit = DRAW_CIRCUIT.replace("{echo_op}", echo(DRAW_DEVICES[:-1])).replace("{echo_ac}", echo(["cmim"]))
    deck = f"* draw check: {name}\n" + "\n".join(models) + f"\n.option seed={seed}\n.temp 27\n" + circuit
    log = run_ngspice(folder, name, deck)
    return {n: value(log, n) for n in DRAW_DEVICES}, {n: value(log, f"{n}_pair") for n in DRAW_DEVICES}


def check_draws(folder, models=None):
    """What the headers draw, shown by four short runs (raises RuntimeError where it is not as below).

    Run on the kit here: with its _stat libraries as they stand, two identical devices of every kind come
    out exactly equal (process spread only), so the header combines them with the mismatch models
    (statistical_section). With that header the pairs differ (MOS by percents, rppd, rhigh and cap_cmim by
    fractions of a percent), the same seed draws the same values again and another seed draws others."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = statistical_models() if models is None else models
    _, stat_pairs = _draw_run(folder, "stat_only_seed1", stat_only_models(), 1)
    one, pairs = _draw_run(folder, "seed1", models, 1)
    again, pairs_again = _draw_run(folder, "seed1_again", models, 1)
    two, _ = _draw_run(folder, "seed2", models, 2)
    if any(abs(d) > 1e-12 for d in stat_pairs.values()):
        raise RuntimeError(f"the kit's _stat libraries now draw each device on its own ({stat_pairs}): "
                           "the header would draw the mismatch twice")
    same = [n for n, d in pairs.items() if d == 0]
    if same:
        raise RuntimeError(f"two identical {', '.join(same)} devices came out equal: no mismatch drawn")
    if one != again or pairs != pairs_again:
        raise RuntimeError("seed 1 drew different values in two runs")
    if any(one[n] == two[n] for n in DRAW_DEVICES):
        raise RuntimeError("seeds 1 and 2 drew the same value for a device")
    lines = [f"{n}: pair differs by {pairs[n] * 100:+.3f} % (kit _stat alone {stat_pairs[n] * 100:+.3f} %), "
             f"seed 2 / seed 1 - 1 = {(two[n] / one[n] - 1) * 100:+.2f} %" for n in DRAW_DEVICES]
    return lines


# ---- one sample -----------------------------------------------------------------------------------------

@dataclasses.dataclass
class Sample:
    seed: int
    status: str
    zt16_db: float | None = None
    code: int | None = None
    before: dict = dataclasses.field(default_factory=dict)
    after: dict = dataclasses.field(default_factory=dict)
    zt16_transistors_db: float | None = None
    seconds: float | None = None
    peak_mb: float | None = None     # the largest peak memory of the sample's ngspice runs
    note: str = ""


def _db(ohm, what):
    if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or not math.isfinite(ohm) or ohm <= 0:
        raise RuntimeError(f"{what} is not a positive finite number: {ohm!r}")
    return 20 * math.log10(ohm)


def simulate_blocks(netlist, header, folder, conditions):
    """({condition: model.Blocks}, the transistors' Zt at code 16 at 27 C and 1.2 V, ohm) from the
    sample's block simulations (one ngspice run, one draw)."""
    from . import model
    blocks = list(model.block_parameters(header, netlist, folder, list(conditions)))
    if len(blocks) != len(conditions):
        raise RuntimeError(f"{len(blocks)} sets of block parameters for {len(conditions)} conditions")
    for condition, block in zip(conditions, blocks):
        if (block.temp_c, block.vdd_v) != condition:
            raise RuntimeError(f"block parameters of {label((block.temp_c, block.vdd_v))} where "
                               f"{label(condition)} was asked")
    trim_blocks = blocks[list(conditions).index(TRIM_CONDITION)]
    if len(trim_blocks.zt_ohm) <= MID_CODE:
        raise RuntimeError("the block simulations gave no transistor Zt at code 16")
    return dict(zip(conditions, blocks)), trim_blocks.zt_ohm[MID_CODE]


def own_rf(blocks, code):
    """The Blocks whose Rf at this code is the network's own run at the code, rf_ohm[code] (design review
    R17), rather than the trim law fitted to all 32 codes (within law_residual_ohm of it)."""
    _db(blocks.rf_ohm[code], f"Rf at code {code}")
    return blocks.through(code)


def model_zt(blocks, code, folder):
    """The model's Zt at 1 MHz, ohm, at the Blocks' own temperature and supply and this code."""
    from . import model
    response = model.model_response(own_rf(blocks, code), code, blocks.temp_c, blocks.vdd_v, folder)
    return response["zt1m_ohm"]


def run_sample(seed, netlist, conditions, folder, models):
    """One sample, start to end. A simulation that fails makes the sample failed, with the reason."""
    start = time.monotonic()
    trimmed.RUNS.clear()
    sample = Sample(seed, "failed")
    if list(conditions)[0] != TRIM_CONDITION:
        raise ValueError(f"the first condition must be the trim's, {label(TRIM_CONDITION)}")
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = write_header(seed, models=models)
        (folder / "header.spice").write_text(header)
        blocks, transistors = simulate_blocks(Path(netlist), header, folder, list(conditions))
        sample.zt16_transistors_db = _db(transistors, "the transistors' Zt at code 16")

        # the tester's one measurement, then the trim
        zt16 = model_zt(blocks[TRIM_CONDITION], MID_CODE, folder)
        sample.zt16_db = _db(zt16, "the model's Zt at code 16")
        sample.before[label(TRIM_CONDITION)] = sample.zt16_db
        for condition in conditions[1:]:
            sample.before[label(condition)] = _db(model_zt(blocks[condition], MID_CODE, folder),
                                                  f"Zt at code 16, {label(condition)}")
        try:
            sample.code = trim.pick_code(zt16)
        except ValueError as error:
            sample.status, sample.note = "rejected", str(error)
            return sample
        for condition in conditions:
            sample.after[label(condition)] = _db(model_zt(blocks[condition], sample.code, folder),
                                                 f"Zt at code {sample.code}, {label(condition)}")
        sample.status = "ok"
    except Exception as error:   # any failure of this sample's runs is recorded, never dropped
        sample = Sample(seed, "failed", note=f"{type(error).__name__}: {error}")
    finally:
        sample.seconds = time.monotonic() - start
        if trimmed.RUNS:
            sample.peak_mb = max(kb for _, _, kb in trimmed.RUNS) / 1024
    return sample


def _run_one(job):
    return run_sample(*job)


class _InProcess:
    """One worker: the samples run in this process, one after another."""

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    @staticmethod
    def imap(function, jobs):
        return map(function, jobs)


# ---- statistics -----------------------------------------------------------------------------------------

def within(db):
    """In the specification's window, 74 dBOhm +- 0.7 dB (a rounding margin of 1e-9 dB at its edges)."""
    return abs(db - TARGET_DB) <= TOLERANCE_DB + 1e-9


@dataclasses.dataclass
class Summary:
    labels: list
    samples: int
    ok: list
    rejected: list
    failed: list
    counted: int                 # parts with figures: ok and rejected
    before: dict                 # label or "all" -> parts in the window at code 16
    after: dict                  # label or "all" -> parts in the window at the picked code
    worst: tuple | None          # (signed error dB, seed, label) of the greatest |after - 74|
    peak: tuple | None = None    # (MB, seed): the largest peak memory of one ngspice run


def summarize(samples, labels):
    """Counts in the window before and after trim, at each condition and at all of them together.
    A rejected part counts as outside the window after trim; a failed sample has no figure and is only
    listed. Raises ValueError on a sample whose figures are missing or not finite."""
    labels = list(labels)
    if not labels:
        raise ValueError("no condition")
    ok, rejected, failed = [], [], []
    seeds = set()
    for s in samples:
        if s.seed in seeds:
            raise ValueError(f"seed {s.seed} appears twice")
        seeds.add(s.seed)
        if s.status not in STATUSES:
            raise ValueError(f"seed {s.seed}: status {s.status!r}")
        if s.status == "failed":
            failed.append(s)
            continue
        figures = [s.zt16_db] + [s.before.get(n) for n in labels]
        if s.status == "ok":
            figures += [s.after.get(n) for n in labels]
            if not isinstance(s.code, int) or not 0 <= s.code <= 31:
                raise ValueError(f"seed {s.seed}: code {s.code!r}")
        elif s.after or s.code is not None:
            raise ValueError(f"seed {s.seed}: a rejected part with a code or after-trim figures")
        if any(not isinstance(x, (int, float)) or not math.isfinite(x) for x in figures):
            raise ValueError(f"seed {s.seed}: a figure is missing or not finite")
        (ok if s.status == "ok" else rejected).append(s)
    counted = ok + rejected
    before = {n: sum(within(s.before[n]) for s in counted) for n in labels}
    before["all"] = sum(all(within(s.before[n]) for n in labels) for s in counted)
    after = {n: sum(within(s.after[n]) for s in ok) for n in labels}
    after["all"] = sum(all(within(s.after[n]) for n in labels) for s in ok)
    errors = [(s.after[n] - TARGET_DB, s.seed, n) for s in ok for n in labels]
    worst = max(errors, key=lambda e: abs(e[0])) if errors else None
    peaks = [(s.peak_mb, s.seed) for s in samples if s.peak_mb is not None]
    return Summary(labels, len(samples), ok, rejected, failed, len(counted), before, after, worst,
                   max(peaks) if peaks else None)


def _fraction(count, total):
    return f"{count}/{total} ({count / total * 100:.1f} %)" if total else f"{count}/0 (no part)"


def summary_text(summary, netlist, workers, wall_s, date=None):
    date = date or datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    n = summary.counted
    lines = [
        "Trim yield: production trim (baltrim/trim.py) on the Verilog-A model, process and mismatch samples",
        f"date: {date}",
        f"netlist: {netlist}",
        f"run: {wall_s / 60:.1f} min wall time, {workers} worker(s)" if wall_s is not None else
        "run: its wall time and workers are in the run's own summary.txt",
        f"samples: {summary.samples} (ok {len(summary.ok)}, rejected {len(summary.rejected)}, "
        f"failed {len(summary.failed)})",
        f"window: {TARGET_DB:g} dBOhm +- {TOLERANCE_DB:g} dB at 1 MHz; the code is picked at "
        f"{label(TRIM_CONDITION)}; a rejected part counts as outside the window after trim; "
        f"failed samples have no figure and are not in the fractions",
        "",
        f"{'condition':<12} {'in window before trim':>24} {'after trim':>24}",
    ]
    for name in summary.labels + ["all"]:
        title = "all together" if name == "all" else name
        lines.append(f"{title:<12} {_fraction(summary.before[name], n):>24} {_fraction(summary.after[name], n):>24}")
    lines.append("")
    if summary.worst:
        error, seed, name = summary.worst
        lines.append(f"worst after-trim error: {error:+.3f} dB (seed {seed}, {name})")
    else:
        lines.append("worst after-trim error: none (no part was trimmed)")
    if summary.peak:
        lines.append(f"largest ngspice run: {summary.peak[0]:.0f} MB peak memory (seed {summary.peak[1]})")
    else:
        lines.append("largest ngspice run: no memory recorded")
    for title, group in (("rejected", summary.rejected), ("failed", summary.failed)):
        lines.append(f"{title}: {len(group)}")
        lines += [f"  seed {s.seed}: {s.note}" for s in group]
    return "\n".join(lines) + "\n"


# ---- samples.csv ----------------------------------------------------------------------------------------

def _cell(x, digits=4):
    return "" if x is None else f"{x:.{digits}f}"


def write_samples(path, samples):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        for s in samples:
            row = [s.seed, s.status, _cell(s.zt16_db), "" if s.code is None else s.code]
            for name in LABELS:
                row += [_cell(s.before.get(name)), _cell(s.after.get(name))]
            row += [_cell(s.zt16_transistors_db), _cell(s.seconds, 1), _cell(s.peak_mb, 0), s.note]
            out.writerow(row)


def _number(text, where):
    if text == "":
        return None
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{where}: not finite: {text!r}")
    return number


def read_samples(path):
    """(samples, labels of the conditions that were run) from a samples.csv; ValueError when garbled."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: the first line is not the samples header")
    samples = []
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}, line {number}"
        if len(row) != len(COLUMNS):
            raise ValueError(f"{where}: {len(row)} fields, not {len(COLUMNS)}")
        cells = dict(zip(COLUMNS, row))
        try:
            seed = int(cells["seed"])
            code = None if cells["code"] == "" else int(cells["code"])
        except ValueError:
            raise ValueError(f"{where}: the seed or the code is not an integer") from None
        sample = Sample(seed, cells["status"], _number(cells["zt16_db"], where), code,
                        zt16_transistors_db=_number(cells["zt16_transistors_db"], where),
                        seconds=_number(cells["sample_s"], where), peak_mb=_number(cells["peak_mb"], where),
                        note=cells["note"])
        for name in LABELS:
            for when in ("before", "after"):
                value = _number(cells[f"{when}_{name}_db"], where)
                if value is not None:
                    getattr(sample, when)[name] = value
        samples.append(sample)
    labels = [n for n in LABELS if any(n in s.before for s in samples if s.status != "failed")]
    return samples, labels


# ---- the run --------------------------------------------------------------------------------------------

def netlist_source(path):
    """The netlist's file and each cell's kind, from the comment line that the tool writes above it."""
    lines = Path(path).read_text().splitlines()
    kinds = {}
    for k, line in enumerate(lines):
        found = re.match(r"(?i)\.subckt\s+(\S+)", line)
        if found:
            above = lines[k - 1] if k else ""
            kinds[found.group(1)] = "extracted" if "extracted" in above.lower() else "schematic"
    if "baltrim" not in kinds:
        raise RuntimeError(f"{path}: no subcircuit baltrim")
    return f"{path} (baltrim {kinds['baltrim']})"


def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(
            f"{path} is missing. It is the cells that the sign-off tool hands the model bench: make it with "
            "a whole `signoff run signoff/baltrim.toml` (build/signoff/baltrim/spec/model/tt/cells.spice), or "
            "with `signoff sim signoff/baltrim.toml model --corner tt` and NETLIST="
            "build/signoff/baltrim.sim.model/spec/model/tt/cells.spice")
    return netlist_source(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baltrim.trim_yield", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST, help="the macro (cells.spice)")
    parser.add_argument("--samples", type=int, default=len(SEEDS), help="seeds 1..N (default %(default)s)")
    parser.add_argument("--trim-condition-only", action="store_true", help="27 C and 1.2 V only")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="workers (default %(default)s)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="output folder (default %(default)s)")
    parser.add_argument("--summarize", type=Path, help="print the summary of an existing samples.csv")
    args = parser.parse_args(argv)

    if args.summarize:
        samples, labels = read_samples(args.summarize)
        print(summary_text(summarize(samples, labels), f"see the summary.txt beside {args.summarize}", None, None),
              end="")
        return 1 if any(s.status == "failed" for s in samples) else 0
    if not 1 <= args.samples <= len(SEEDS):
        parser.error(f"--samples must be 1 to {len(SEEDS)}")
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    start = time.monotonic()
    source = check_netlist(args.netlist)
    models = statistical_models()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for line in check_draws(out / "draws", models):
        print(f"draw check: {line}")
    # the macro's drawn n-wells off vdd and its loop opened for the probe, as the model bench has them
    netlist = trimmed.bench_netlist(args.netlist, out)
    source += ", with the macro's drawn n-wells (baltrim/wells.py)"

    conditions = [TRIM_CONDITION] if args.trim_condition_only else CONDITIONS
    jobs = [(seed, netlist.resolve(), conditions, out / "runs" / f"seed_{seed:03d}", models)
            for seed in SEEDS[:args.samples]]
    samples = []
    with multiprocessing.Pool(args.jobs) if args.jobs > 1 else _InProcess() as pool:
        for sample in pool.imap(_run_one, jobs):
            samples.append(sample)
            print(f"seed {sample.seed}: {sample.status}"
                  + (f", code {sample.code}" if sample.code is not None else "")
                  + f", {sample.seconds:.0f} s"
                  + (f", peak memory {sample.peak_mb:.0f} MB" if sample.peak_mb is not None else "")
                  + (f" ({sample.note})" if sample.note else ""), flush=True)

    write_samples(out / "samples.csv", samples)
    summary = summarize(samples, [label(c) for c in conditions])
    text = summary_text(summary, source, args.jobs, time.monotonic() - start)
    (out / "summary.txt").write_text(text)
    print(text, end="")
    if summary.failed:
        print(f"trim_yield: {len(summary.failed)} sample(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run_bench("trim_yield", main))

"""The datasheet's plots and its generated sections, from the sign-off tool's run folders.

    python3 -m baltrim.plots [--runs ROOT] [--run TEXT] [--yield CSV] [--leave-out NAME,...]
                             [--out doc/plots] [--datasheet doc/datasheet.md]

ROOT holds spec/BENCH/CORNER/ for every bench (default build/signoff/baltrim, the whole `signoff run`); a
ROOT with {bench} in it names one folder a bench, as `signoff sim` leaves them
(build/signoff/baltrim.sim.{bench}). TEXT names the run in the captions and the table (default: the whole
run or the sim folders, with the date of their values.csv). Each plot is drawn from its files, and a
missing or garbled file stops the command with its name: no plot is drawn blank. --leave-out names plots
that are not drawn (zt, noise, wake, eye, trim, yield), or model for the `model` bench's files (the noise
plot and the model's points on the trim law); the datasheet then says so beside their captions.

The datasheet's generated sections (the electrical characteristics from ROOT's spec/values.csv, and the
figures with their captions) are rewritten between their markers in place.
"""

import argparse
import datetime
import math
import re
import shlex
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import benchpost, measure, prbs, table, trim
from .frequency import ac_figures
from .trimmed import value

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
WAKE_CORNERS = ["tt", "ss_hot"]
NOISE_CORNERS = ["tt", "ss_hot"]
DEFAULT_ROOT = "build/signoff/baltrim"
DEFAULT_YIELD = "build/trim_yield/samples.csv"
CONFIG = "signoff/baltrim.toml"
SIZE_IN, DPI = (6.0, 4.0), 100          # 600 x 400 px
MAX_BYTES = 80_000
PLOTS = ["zt", "noise", "wake", "eye", "trim", "yield"]


class MissingInput(Exception):
    """A file that a plot needs is not there."""


# ---- run folders --------------------------------------------------------------------------------------

class Runs:
    def __init__(self, root):
        self.root = str(root)

    def bench_root(self, bench):
        return Path(self.root.replace("{bench}", bench))

    def file(self, bench, corner, name):
        path = self.bench_root(bench) / "spec" / bench / corner / name
        if not path.is_file():
            raise MissingInput(f"{path}: missing (bench {bench} at {corner})")
        return path

    def source(self, bench):
        """The cells' sources in the bench's run, from the netlist files that the tool wrote."""
        folder = self.bench_root(bench) / "netlists"
        cells = table.sources(folder)
        return ", ".join(f"{cell} {kind}" for cell, kind in cells.items())

    def values(self, bench=None):
        path = self.bench_root(bench or "") / "spec" / "values.csv"
        if not path.is_file():
            raise MissingInput(f"{path}: missing")
        return path

    def describe(self, benches):
        """The run in words, with the date of its values.csv."""
        if "{bench}" in self.root:
            dates = {self._date(self.values(bench)) for bench in benches}
            return f"signoff sim in {self.root.replace('{bench}', '*')} ({', '.join(sorted(dates))})"
        date = self._date(self.values())
        if self.root.rstrip("/") == DEFAULT_ROOT:
            return f"signoff run signoff/baltrim.toml, whole ({date})"
        return f"signoff sim in {self.root} ({date})"

    @staticmethod
    def _date(path):
        return datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()


def command_figure(path, name):
    """A `name = number` line of a bench's log, printed exactly once (trimmed.value), as a ValueError
    naming the file when it is not."""
    try:
        return value(Path(path).read_text(), name)
    except RuntimeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_named(path, columns):
    """A plain numeric table whose first line names its columns (as the `model` bench writes them):
    {name: values} for the columns asked for, each at least two finite values."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows under the names")
    names = [name for name in lines[0] if name != "#"]
    if names and names[0].startswith("#"):
        names[0] = names[0][1:]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (the first line names {' '.join(names)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}, line {number}: {len(words)} numbers under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a line of numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf")
    return {name: data[:, names.index(name)] for name in columns}


def model_configured(config=CONFIG):
    """Whether the configuration holds the `model` bench, whose files the noise plot and the trim law's
    model points need."""
    import tomllib
    with open(config, "rb") as handle:
        return any(bench.get("name") == "model" for bench in tomllib.load(handle).get("bench", []))


# ---- measurements -------------------------------------------------------------------------------------

def fold(t, y, first_centre, period, count, points=81):
    """The eye: y over two bit periods about each bit centre first_centre + k period, k = 0..count-1.

    Returns (offset, traces): offset from -period to +period (points values), traces one row a bit.
    Every window must lie inside the record."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    measure.value_at(t, y, t[0])   # equal lengths, finite values, time increasing
    if not (period > 0 and math.isfinite(period)):
        raise ValueError("the bit period must be positive")
    if int(count) != count or count < 1 or points < 3:
        raise ValueError("a fold needs at least one bit and three points a trace")
    offset = np.linspace(-period, period, points)
    starts = first_centre + period * np.arange(count)
    if starts[0] - period < t[0] or starts[-1] + period > t[-1]:
        raise ValueError(f"the eye's windows run from {starts[0] - period:g} to {starts[-1] + period:g} s, "
                         f"outside the record {t[0]:g} to {t[-1]:g} s")
    return offset, np.array([np.interp(centre + offset, t, y) for centre in starts])


def burst_eye(t, signal):
    """(delay, offset, traces, eye_pct, swing) of the burst bench's output less vref."""
    delay, eye_pct, swing = benchpost.burst_figures(t, signal)
    offset, traces = fold(t, signal, prbs.START_S + prbs.BIT_S / 2 + delay, prbs.BIT_S, prbs.BITS)
    return delay, offset, traces, eye_pct, swing


def read_yield(path):
    """The trim yield's samples (baltrim.trim_yield's samples.csv) at 27 C and 1.2 V: (before_db,
    after_db, summary). before: Zt at code 16 of every part with figures (ok and rejected); after: Zt at
    the picked code of every trimmed part; summary: trim_yield.summarize's counts, in which a rejected part
    is outside the window after trim and a failed sample is only listed."""
    from . import trim_yield
    samples, labels = trim_yield.read_samples(path)
    condition = trim_yield.label(trim_yield.TRIM_CONDITION)
    if condition not in labels:
        raise ValueError(f"{path}: no figure at {condition}")
    summary = trim_yield.summarize(samples, labels)
    before = np.array([s.before[condition] for s in summary.ok + summary.rejected])
    after = np.array([s.after[condition] for s in summary.ok])
    for zt_db in np.concatenate([before, after]):
        if not 60 <= zt_db <= 90:
            raise ValueError(f"{path}: {zt_db} is not a transimpedance near 74 dBOhm")
    if not len(before):
        raise ValueError(f"{path}: no part with figures")
    return before, after, summary


# ---- plots --------------------------------------------------------------------------------------------

def _figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    return figure, axes


def _save(figure, axes, path, legend=None, marks=()):
    """The figure to path, with dotted grey lines at the x values marks (limits) and a legend at the place
    legend (none when None)."""
    import matplotlib.pyplot as plt
    for x in marks:
        axes.axvline(x, color="grey", linestyle=":", linewidth=1)
    if legend:
        axes.legend(fontsize=8, loc=legend)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > MAX_BYTES:
        raise ValueError(f"{path}: {path.stat().st_size} bytes, more than the {MAX_BYTES} that a committed plot may take")


def plot_zt(runs, out):
    figure, axes = _figure("Transimpedance at the trimmed code, five corners", "frequency (Hz)", "|Zt| (dBOhm)")
    notes = []
    for corner in CORNERS:
        freq, (real, imag) = measure.read_wrdata(runs.file("trimmed", corner, "zt.txt"), 2)
        code = int(command_figure(runs.file("trimmed", corner, "command.log"), "code"))
        try:
            zt_db, bw, peak = ac_figures(freq, real + 1j * imag)
        except RuntimeError as error:
            raise ValueError(f"trimmed at {corner}: {error}") from None
        keep = (freq >= 1e6) & (freq <= 3e9)
        axes.semilogx(freq[keep], 20 * np.log10(np.abs(real + 1j * imag)[keep]),
                      label=f"{corner}, code {code}: {zt_db:.2f} dBOhm, {bw:.0f} MHz")
        notes.append(f"{corner} {bw:.0f} MHz")
    axes.set_ylim(55, 80)
    _save(figure, axes, out / "zt.png", "lower left", [100e6])
    return (f"|Zt| from in to out at the code picked at 27 C and 1.2 V, at each corner's own supply and "
            f"temperature, 20 uA flowing, 0.5 pF photodiode, 100 fF load; dotted: 100 MHz. Bench `trimmed` "
            f"(zt.txt), {runs.source('trimmed')}.")


def plot_wake(runs, out):
    figure, axes = _figure("Wake-up: output signal after pd falls", "time from pd falling (ns)", "out - vref (mV)")
    # wake.txt columns: pd, then out, vref (the pin) and the vref source of each copy (benches/wake.sp,
    # wake_extra.sp: copy b first, then c, d and e without the pin)
    cases = [("wake", 4, 1, "20 uA", "tab:blue"), ("wake_extra", 10, 1, "60 uA", "tab:orange")]
    for corner, style in zip(WAKE_CORNERS, ["-", "--"]):
        for bench, columns, which, light, color in cases:
            t, data = measure.read_wrdata(runs.file(bench, corner, "wake.txt"), columns)
            pd, out_v, vref = data[0], data[which], data[which + 1]
            t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
            keep = (t >= t_pd - 50e-9) & (t <= t_pd + 300e-9)
            axes.plot((t[keep] - t_pd) * 1e9, (out_v - vref)[keep] * 1e3, style, color=color,
                      label=f"{light}, {corner}")
    _save(figure, axes, out / "wake.png", "lower right", [200])
    return (f"out - vref with 20 uA (bench `wake`, wake.txt) and 60 uA (bench `wake_extra`, copy b, wake.txt) "
            f"of light flowing since before pd falls, code 16, at tt and ss_hot (the slowest corner); "
            f"dotted: the 200 ns limit. {runs.source('wake')}.")


def plot_eye(runs, out):
    t, (out_v, vref) = measure.read_wrdata(runs.file("burst", "tt", "burst.txt"), 2)
    delay, offset, traces, eye_pct, swing = burst_eye(t, out_v - vref)
    figure, axes = _figure(f"Eye of the 155.52 Mb/s burst, tt: {eye_pct:.1f} %, swing {swing * 1e3:.1f} mV",
                           "time from the bit centre (ns)", "out - vref (mV)")
    for trace in traces:
        axes.plot(offset * 1e9, trace * 1e3, color="tab:blue", linewidth=0.8, alpha=0.6)
    _save(figure, axes, out / "eye.png", marks=[0])
    return (f"The 32-bit PRBS7 burst (0 / 20 uA, 2 ns edges) from 200 ns after pd falls, code 16, folded at "
            f"the bit period {prbs.BIT_S * 1e9:.3f} ns about the bit centres shifted by the delay on the first "
            f"edge ({delay * 1e9:.2f} ns): vertical eye {eye_pct:.1f} %, swing {swing * 1e3:.1f} mV. Bench "
            f"`burst` (burst.txt) at tt, {runs.source('burst')}.")


def plot_noise(runs, out):
    figure, axes = _figure("Input-referred noise density, transistors and model", "frequency (Hz)",
                           "input noise (pA/sqrt(Hz))")
    for corner, color in zip(NOISE_CORNERS, ["tab:blue", "tab:orange"]):
        data = read_named(runs.file("model", corner, "noise.txt"),
                          ["freq_hz", "transistor_inoise_a", "model_inoise_a"])
        if np.any(np.diff(data["freq_hz"]) <= 0) or np.any(data["transistor_inoise_a"] <= 0) \
                or np.any(data["model_inoise_a"] <= 0):
            raise ValueError(f"model at {corner}: noise.txt's frequencies do not increase or a density is not positive")
        axes.loglog(data["freq_hz"], data["transistor_inoise_a"] * 1e12, "-", color=color,
                    label=f"transistors, {corner}")
        axes.loglog(data["freq_hz"], data["model_inoise_a"] * 1e12, "--", color=color, label=f"model, {corner}")
    from matplotlib.ticker import NullFormatter, ScalarFormatter
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    _save(figure, axes, out / "noise.png", "upper left")
    return (f"Input-referred noise current density of the transistors (.noise on the macro at the trimmed "
            f"code) and of the Verilog-A model with the parameters fitted to it, at tt and ss_hot (the "
            f"noisiest corner). Bench `model` (noise.txt): transistors {runs.source('model')}; model.")


def plot_trim(runs, out, with_model):
    law = trim.load_table()
    codes = np.arange(len(law))
    figure, axes = _figure("Trim law: Zt of the feedback network against code", "code g4..g0", "Zt (kOhm)")
    axes.plot(codes, np.array(law) / 1e3, "o-", markersize=3, label="design table (trim_table.csv)")
    if with_model:
        data = read_named(runs.file("model", "tt", "rf_codes.txt"), ["code", "rf_ohm", "law_ohm"])
        if list(data["code"]) != list(range(trim.NCODES)):
            raise ValueError("model at tt: rf_codes.txt does not hold codes 0 to 31 in order")
        axes.plot(data["code"], data["rf_ohm"] / 1e3, "s", markersize=4, fillstyle="none",
                  label="Rf of each code (bench model, tt)")
        axes.plot(data["code"], data["law_ohm"] / 1e3, ":", label="law fitted to them (model)")
    right = axes.secondary_yaxis("right", functions=(lambda k: 20 * np.log10(np.maximum(k, 1e-3) * 1e3),
                                                     lambda d: 10 ** (d / 20) / 1e3))
    right.set_ylabel("dBOhm")
    _save(figure, axes, out / "trim.png", "upper left")
    table_text = ("The design table that the production trim reads (baltrim/trim_table.csv: the feedback "
                  "network's resistance at 1 MHz with the trim switches, tt, 1.2 V, 27 C, 20 uA; schematic of "
                  "spice/feedback.sp, from `make trim-table`)")
    if with_model:
        return (f"{table_text}, against Rf at each code from its own step in the `model` bench at tt "
                f"(rf_codes.txt; {runs.source('model')}) and the trim law that the model fits to them.")
    return f"{table_text}. Rf at each code from the `model` bench is not drawn: that bench's files are not in this run."


def yield_run(path):
    """The trim yield's run named from its summary.txt (baltrim.trim_yield): `make trim-yield` with its
    date, wall time and workers, and the netlist that it ran on."""
    fields = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MissingInput(f"{path}: the trim yield's summary is missing ({error.strerror})") from error
    for line in text.splitlines():
        key, colon, rest = line.partition(": ")
        if colon and key in ("date", "netlist", "run"):
            fields[key] = rest.strip()
    missing = [key for key in ("date", "netlist", "run") if not fields.get(key)]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} line")
    return f"`make trim-yield` of {fields['date']} ({fields['run']}; {fields['netlist']})"


def plot_yield(path, out, run):
    from . import trim_yield
    before, after, summary = read_yield(path)
    condition = trim_yield.label(trim_yield.TRIM_CONDITION)
    figure, axes = _figure("Trim yield: Zt at 27 C and 1.2 V before and after trim", "Zt at 1 MHz (dBOhm)", "samples")
    bins = np.arange(72.0, 76.001, 0.05)   # the window and 1.3 dB either side, a half code's step
    axes.hist(np.clip(before, bins[0], bins[-1]), bins=bins, alpha=0.6, label=f"before (code 16), {len(before)}")
    axes.hist(np.clip(after, bins[0], bins[-1]), bins=bins, alpha=0.6, label=f"after (picked code), {len(after)}")
    axes.yaxis.get_major_locator().set_params(integer=True)
    _save(figure, axes, out / "yield.png", "upper left",
          [trim.TARGET_DB - trim.TOLERANCE_DB, trim.TARGET_DB + trim.TOLERANCE_DB])
    counted = summary.counted
    return (f"Zt of each sample at 27 C and 1.2 V at code 16 and at its picked code; dotted: 74 +- 0.7 dBOhm; a "
            f"value outside {bins[0]:g} to {bins[-1]:g} dBOhm is counted at the axis's end. Within the window: "
            f"{summary.before[condition]} of {counted} before, {summary.after[condition]} of {counted} after "
            f"trim, and at all five supply and temperature conditions together {summary.before['all']} before and "
            f"{summary.after['all']} after; {len(summary.rejected)} rejected (outside after trim), "
            f"{len(summary.failed)} failed (not counted). {path}, model.", run)


# ---- the datasheet ------------------------------------------------------------------------------------

TITLES = {"zt": "Transimpedance against frequency", "noise": "Input noise density", "wake": "Wake-up",
          "eye": "Eye of a burst",
          "trim": "Trim law", "yield": "Trim yield"}
def replace_section(text, name, body):
    begin = f"<!-- begin generated {name} -->"
    end = f"<!-- end generated {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"the datasheet must hold one section between '{begin}' and '{end}'")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def figures_section(captions, left_out, run, command):
    lines = [f"<!-- generated by `{command}` from {run}; do not edit by hand -->", ""]
    for name in PLOTS:
        if name in captions:
            # a caption is its text, or its text and its own run (the trim yield's)
            text, own = captions[name] if isinstance(captions[name], tuple) else (captions[name], run)
            lines += [f"![{TITLES[name]}](plots/{name}.png)", "",
                      f"*{TITLES[name]}.* {text} Run: {own}.", ""]
        else:
            lines += [f"*{TITLES[name]}: not drawn.* {left_out[name]}", ""]
    lines += ["![baltrim](baltrim.png)", "",
              "*Layout.* The whole macro as drawn by layout/baltrim.py (`make gds`): tia_core (layout/core.py) "
              "south, the bias (layout/bias.py) north-west; 116.75 x 137.50 um.", ""]
    return "\n".join(lines).rstrip()


PENDING = "signoff/pending"


def open_section(pending, rows, run, command):
    """Every row of signoff/pending: its key, the run's least to greatest figure for a row of the
    specification's table, and its reason."""
    lines = [f"<!-- generated by `{command}` from {pending} and {run}; do not edit by hand -->",
             "| Open item | Figure in this run | Reason |", "|---|---|---|"]
    for number, line in enumerate(Path(pending).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{pending}, line {number}: a key without a reason")
        key, reason = parts
        figure, fields = "-", key.split(":")
        row = (fields[2] if len(fields) == 3 and fields[1] == "spec" else
               fields[1] if len(fields) == 2 and fields[0] == "stretch" else None)
        if row is not None:
            if row in rows:
                values = [value for corner in rows[row]["corners"].values() for _, value in corner]
                figure = f"{min(values):.4g} to {max(values):.4g} {rows[row]['unit']}".rstrip()
            else:
                figure = "no figure in this run"
        lines.append(f"| {key} | {figure} | {reason.strip().replace('|', '/')} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baltrim.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=DEFAULT_ROOT)
    parser.add_argument("--run", default=None, help="the run's name in the captions and the table")
    parser.add_argument("--yield", dest="yield_csv", default=DEFAULT_YIELD)
    parser.add_argument("--leave-out", default="", help="plots not drawn, with commas: " + ",".join(PLOTS))
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    leave_out = [name for name in args.leave_out.split(",") if name]
    unknown = [name for name in leave_out if name not in PLOTS + ["model"]]
    if unknown:
        print(f"plots: error: no plot named {', '.join(unknown)}", file=sys.stderr)
        return 2
    runs = Runs(args.runs)
    final = Path(args.out)
    final.mkdir(parents=True, exist_ok=True)
    # every plot is drawn aside first, so that a failed input leaves the committed plots as they were
    scratch = tempfile.TemporaryDirectory(prefix="baltrim-plots.")
    out = Path(scratch.name)
    command = "make plots" if not argv else "python3 -m baltrim.plots " + shlex.join(argv)
    try:
        run = args.run or runs.describe(["trimmed", "wake", "wake_extra", "burst"])
        configured = model_configured()
        with_model = configured and "model" not in leave_out
        if not with_model and "noise" not in leave_out:
            leave_out.append("noise")
        jobs = {"zt": lambda: plot_zt(runs, out), "noise": lambda: plot_noise(runs, out),
                "wake": lambda: plot_wake(runs, out), "eye": lambda: plot_eye(runs, out),
                "trim": lambda: plot_trim(runs, out, with_model),
                "yield": lambda: plot_yield(Path(args.yield_csv), out,
                                            yield_run(Path(args.yield_csv).with_name("summary.txt")))}
        captions = {}
        for name in PLOTS:
            if name not in leave_out:
                captions[name] = jobs[name]()
        left = {name: "Left out of this run of the plots (`--leave-out`)."
                for name in leave_out}
        if not configured:
            left["noise"] = (f"{CONFIG} has no `model` bench yet, whose noise.txt holds the input noise density "
                             f"of the transistors and of the model.")
        elif not with_model:
            left["noise"] = ("The `model` bench's files (noise.txt: the input noise density of the transistors "
                             "and of the model) are not in this run, and were left out (`--leave-out model`).")
        if "yield" in leave_out and not Path(args.yield_csv).exists():
            left["yield"] = (f"`make trim-yield` has not written {args.yield_csv} yet. It will give the fraction "
                             f"of 200 process and mismatch samples within 74 +- 0.7 dBOhm before and after trim.")
        if "{bench}" not in args.runs:
            write_datasheet(Path(args.datasheet), runs, run, captions, left, command)
        for name in captions:
            shutil.copyfile(out / f"{name}.png", final / f"{name}.png")
            print(f"plots: {final / (name + '.png')}")
        for name in left:
            (final / f"{name}.png").unlink(missing_ok=True)
        if "{bench}" in args.runs:
            print(f"plots: {args.datasheet} is left as it is: its table needs one run's values.csv, and "
                  f"{args.runs} names a folder a bench")
    except (MissingInput, OSError, ValueError, KeyError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    finally:
        scratch.cleanup()
    return 0


def write_datasheet(path, runs, run, captions, left, command):
    """The datasheet's generated sections, rewritten in place."""
    rows = table.read(runs.values())
    characteristics = table.datasheet(rows, table.limits(CONFIG), table.sources(runs.bench_root("") / "netlists"),
                                      run, runs.values(), command)
    text = path.read_text()
    text = replace_section(text, "characteristics", characteristics)
    text = replace_section(text, "figures", figures_section(captions, left, run, command))
    text = replace_section(text, "open", open_section(PENDING, rows, run, command))
    path.write_text(text)
    print(f"plots: {path}")


if __name__ == "__main__":
    sys.exit(main())

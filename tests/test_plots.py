"""The datasheet's measurements (eye fold, burst delay, trim yield) and its table, with known answers."""

from pathlib import Path

import numpy as np
import pytest

from baltrim import benchpost, plots, prbs, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# ---- eye fold -----------------------------------------------------------------------------------------

def test_fold_of_a_periodic_signal_gives_equal_traces():
    period = 10e-9
    t = np.linspace(0, 200e-9, 20001)
    y = np.sin(2 * np.pi * t / period)
    offset, traces = plots.fold(t, y, 25e-9, period, 10, points=41)
    assert traces.shape == (10, 41)
    assert offset[0] == pytest.approx(-period) and offset[-1] == pytest.approx(period)
    assert np.allclose(traces, traces[0], atol=1e-6)
    # the centre of each trace is the signal at 25 ns + k period: sin(5 pi) = 0, rising through the middle
    assert np.allclose(traces[:, 20], 0, atol=1e-6)
    assert np.allclose(traces[:, 30], np.sin(2 * np.pi * 30e-9 / period), atol=1e-6)


def test_fold_at_twice_the_period_does_not_line_up():
    period = 10e-9
    t = np.linspace(0, 400e-9, 40001)
    y = np.sin(2 * np.pi * t / period)
    _, traces = plots.fold(t, y, 27.5e-9, period, 10)
    assert np.allclose(traces, traces[0], atol=1e-6)
    _, halves = plots.fold(t, y, 27.5e-9, period / 2, 10)
    assert not np.allclose(halves, halves[0], atol=0.1)


def test_fold_of_bits_reads_each_bit_at_its_centre():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    period = 8e-9
    t = np.linspace(0, 100e-9, 10001)
    y = np.zeros_like(t)
    for k, bit in enumerate(bits):
        y[(t >= 10e-9 + k * period) & (t < 10e-9 + (k + 1) * period)] = bit
    _, traces = plots.fold(t, y, 10e-9 + period / 2, period, len(bits), points=81)
    assert list(traces[:, 40]) == bits
    # a quarter bit before the centre is still inside the same bit
    assert list(traces[:, 30]) == bits


@pytest.mark.parametrize("change", ["nan", "backwards", "short", "period", "count", "window"])
def test_fold_of_garbled_input_fails(change):
    t = np.linspace(0, 100e-9, 1001)
    y = np.sin(t / 5e-9)
    first, period, count = 20e-9, 10e-9, 5
    if change == "nan":
        y[500] = np.nan
    elif change == "backwards":
        t = t[::-1].copy()
    elif change == "short":
        y = y[:-1]
    elif change == "period":
        period = 0.0
    elif change == "count":
        count = 0
    elif change == "window":
        count = 9   # the last window ends at 110 ns, past the record
    with pytest.raises(ValueError):
        plots.fold(t, y, first, period, count)


# ---- burst delay and eye ------------------------------------------------------------------------------

def _burst(delay, tau=1.5e-9, level=0.1):
    """The burst's stimulus, shifted by delay and filtered by one pole: out - vref of a 5 kohm amplifier."""
    t = np.arange(0, 430e-9, 0.05e-9)
    corners = prbs.pwl_points()
    times = [time for time, _ in corners] + [1.0]
    currents = [current for _, current in corners] + [corners[-1][1]]
    drive = np.interp(t - delay, times, currents) / prbs.HIGH_A * level
    y = np.zeros_like(t)
    for k in range(1, len(t)):
        y[k] = y[k - 1] + (drive[k] - y[k - 1]) * (1 - np.exp(-(t[k] - t[k - 1]) / tau))
    return t, y


@pytest.mark.parametrize("delay", [0.5e-9, 2.0e-9])
def test_burst_delay_is_the_shift(delay):
    t, y = _burst(delay, tau=0.2e-9)
    assert benchpost.burst_delay(t, y) == pytest.approx(delay + 0.2e-9 * np.log(2), abs=0.05e-9)


def test_burst_eye_is_open_and_traces_are_the_bits():
    t, y = _burst(1.0e-9, tau=0.2e-9)
    delay, offset, traces, eye_pct, swing = plots.burst_eye(t, y)
    assert delay == pytest.approx(1.0e-9 + 0.2e-9 * np.log(2), abs=0.05e-9)
    assert 99 < eye_pct <= 100
    assert swing == pytest.approx(0.1, rel=0.02)
    centre = len(offset) // 2
    assert list(np.round(traces[:, centre] / 0.1)) == prbs.prbs7(prbs.BITS)


def test_burst_eye_agrees_with_the_bench_post_script(tmp_path, capsys):
    t, y = _burst(1.3e-9, tau=1.5e-9)
    with open(tmp_path / "burst.txt", "w") as handle:
        for time, value in zip(t, y):
            handle.write(f"{time:.12e} {0.65 + value:.12e} {time:.12e} {0.65:.12e}\n")
    benchpost.burst(tmp_path, {})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    delay, _, _, eye_pct, swing = plots.burst_eye(t, y)
    assert eye_pct == pytest.approx(float(printed["eye_pct"]), abs=1e-3)
    assert delay * 1e9 == pytest.approx(float(printed["burst_delay_ns"]), abs=1e-3)
    assert swing * 1e3 == pytest.approx(float(printed["burst_swing_mv"]), abs=1e-3)


def test_burst_eye_closes_with_a_slow_output():
    # a one-pole output with tau = 1.5 ns leaves a bit-centre '1' after one bit at least 1 - exp(-2.2) of
    # the swing: the eye narrows, and a factor of 2 in tau narrows it further
    _, _, _, fast, _ = plots.burst_eye(*_burst(1.0e-9, tau=1.5e-9))
    _, _, _, slow, _ = plots.burst_eye(*_burst(1.0e-9, tau=3.0e-9))
    assert 75 < fast < 92
    assert slow < fast - 10


def test_burst_eye_of_an_inverted_signal_fails():
    t, y = _burst(1.0e-9)
    with pytest.raises(ValueError):
        plots.burst_eye(t, -y)


# ---- trim yield ---------------------------------------------------------------------------------------

def test_yield_known_answer():
    before, after, summary = plots.read_yield(CASES / "plots_yield.csv")
    assert list(before) == [73.10, 74.90, 74.20, 74.60, 79.50]
    assert list(after) == [74.05, 73.95, 74.02, 73.98]
    assert (len(summary.ok), len(summary.rejected), len(summary.failed)) == (4, 1, 1)
    # within 74 +- 0.7: 73.10 and 74.90 are out, 74.20 and 74.60 in; the rejected part is out after trim
    assert summary.before["t27_v1.20"] == 2 and summary.after["t27_v1.20"] == 4 and summary.counted == 5


def test_yield_plot_caption(tmp_path):
    caption, run = plots.plot_yield(CASES / "plots_yield.csv", tmp_path, "a run")
    assert run == "a run"
    assert "2 of 5 before, 4 of 5 after" in caption
    assert "1 rejected" in caption and "1 failed" in caption
    assert (tmp_path / "yield.png").stat().st_size < plots.MAX_BYTES


def test_yield_run_from_its_summary():
    run = plots.yield_run(CASES / "plots_yield_summary.txt")
    assert run == ("`make trim-yield` of 2026-01-02 03:04 (1.5 min wall time, 2 worker(s); "
                   "cells.spice (bias schematic, tia_core extracted))")


@pytest.mark.parametrize("text", ["", "date: 2026-01-02 03:04\nrun: 1.5 min wall time, 2 worker(s)\n",
                                  "date: \nnetlist: cells.spice\nrun: 1.5 min\n"])
def test_yield_summary_without_its_run_fails(tmp_path, text):
    (tmp_path / "summary.txt").write_text(text)
    with pytest.raises(ValueError):
        plots.yield_run(tmp_path / "summary.txt")


def test_yield_summary_missing_fails(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.yield_run(tmp_path / "summary.txt")


@pytest.mark.parametrize("name", ["plots_yield_text.csv", "plots_yield_blank.csv", "plots_yield_offset.csv",
                                  "plots_yield_header.csv", "plots_yield_missing.csv"])
def test_garbled_yield_fails(name):
    with pytest.raises((ValueError, OSError)):
        plots.read_yield(CASES / name)


def test_yield_plot_with_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.plot_yield(tmp_path / "samples.csv", tmp_path, "a run")
    assert not (tmp_path / "yield.png").exists()


# ---- missing run folders ------------------------------------------------------------------------------

def test_missing_run_file_names_it(tmp_path):
    runs = plots.Runs(tmp_path / "run")
    with pytest.raises(plots.MissingInput, match=r"spec/trimmed/tt/zt.txt"):
        plots.plot_zt(runs, tmp_path)
    runs = plots.Runs(str(tmp_path / "sim.{bench}"))
    with pytest.raises(plots.MissingInput, match=r"sim.burst/spec/burst/tt/burst.txt"):
        plots.plot_eye(runs, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_command_figure_once(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 17\nzt_db = 74.0\n")
    assert plots.command_figure(path, "code") == 17
    for text in ("code = 17\ncode = 18\n", "zt_db = 74.0\n", "code = nan\n"):
        path.write_text(text)
        with pytest.raises(ValueError, match="command.log"):
            plots.command_figure(path, "code")


def test_datasheet_section_is_replaced_once():
    text = "a\n<!-- begin generated x -->\nold\n<!-- end generated x -->\nb\n"
    assert plots.replace_section(text, "x", "new") == "a\n<!-- begin generated x -->\nnew\n<!-- end generated x -->\nb\n"
    with pytest.raises(ValueError):
        plots.replace_section(text + text, "x", "new")
    with pytest.raises(ValueError):
        plots.replace_section("a\n", "x", "new")


# ---- the datasheet's table ----------------------------------------------------------------------------

@pytest.fixture
def specs(monkeypatch):
    monkeypatch.chdir(ROOT)
    return table.limits("tests/cases/plots_config.toml")


def test_limits_include_first(specs):
    assert [name for name, _ in specs] == ["zt", "zt_mismatch", "bandwidth", "latchup_tie", "model_bandwidth",
                                           "linearity", "idd_awake"]


def test_datasheet_known_table(specs):
    rows = table.read(CASES / "plots_values.csv")
    cells = {"bias": "schematic", "tia_core": "extracted"}
    lines = table.datasheet(rows, specs, cells, "run A", "values.csv").splitlines()
    assert lines[0].startswith("<!-- generated by `make plots` (baltrim/table.py) from values.csv")
    assert lines[1] == "| Row | Min | Typ (tt) | Max | Unit | Limit | Over | From | Run |"
    # zt: its greatest (ss_hot) before its least (ff_cold); bandwidth: its least first
    assert ("| zt | 73.41 | 74.01 | 74.52 | dBOhm | 73.3 to 74.7 | 3 corners | bias schematic, tia_core extracted "
            "| run A |") in lines
    assert ("| bandwidth | 110.8 | 137.6 | 156.6 | MHz | >= 100 | 3 corners | bias schematic, tia_core extracted "
            "| run A |") in lines
    assert ("| zt_mismatch | 73.96 | - | 74.04 | dBOhm | 73.3 to 74.7 | 3 samples at tt | bias schematic, "
            "tia_core extracted | run A |") in lines
    assert "| latchup_tie | 8.35 | 8.35 | 8.35 | um | <= 20 | tt | tia_core extracted | run A |" in lines
    assert "| model_bandwidth | 3.2 | 3.2 | 3.2 | % | <= 10 | tt | model (blocks: bias schematic, tia_core extracted) | run A |" in lines
    assert "| linearity | - | - | - | % | <= 1 (stretch) | no figure in this run | - | run A |" in lines
    # a row judged at tt only takes no figure from another corner that the run simulated
    assert "| idd_awake | 887.4 | 887.4 | 887.4 | uA | <= 1000 | tt | bias schematic, tia_core extracted | run A |" in lines


def test_datasheet_with_a_row_the_configuration_lacks_fails(specs):
    rows = table.read(CASES / "plots_values.csv")
    rows["stray"] = rows["zt"]
    with pytest.raises(ValueError):
        table.datasheet(rows, specs, None, "run A", "values.csv")


def test_datasheet_of_values_without_a_column_fails(specs):
    with pytest.raises(ValueError):
        table.read(CASES / "plots_values_nounit.csv")
    assert table.main(["--datasheet", "run A", str(CASES / "plots_values_nounit.csv"),
                       str(CASES / "table" / "netlists")]) == 1


def test_datasheet_command_on_the_project_configuration(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert table.main(["--datasheet", "run A", str(CASES / "plots_values.csv"), str(CASES / "table" / "netlists")]) == 0
    out = capsys.readouterr().out
    assert "| idd_asleep | - | - | - | uA | <= 2 | no figure in this run | - | run A |" in out
    assert "| rz_tracking | - | - | - | " in out


# ---- the model bench's tables -------------------------------------------------------------------------

def _noise_file(path, header="freq_hz transistor_inoise_a model_inoise_a", last="1e6 5e-12 6e-12"):
    path.write_text(f"{header}\n1e4 3e-12 3.1e-12\n1e5 4e-12 4.2e-12\n{last}\n")
    return path


def test_named_table_known_answer(tmp_path):
    data = plots.read_named(_noise_file(tmp_path / "noise.txt"), ["freq_hz", "model_inoise_a"])
    assert list(data["freq_hz"]) == [1e4, 1e5, 1e6]
    assert list(data["model_inoise_a"]) == [3.1e-12, 4.2e-12, 6e-12]
    # the columns are found by name, in any order
    swapped = plots.read_named(_noise_file(tmp_path / "swapped.txt", "freq_hz model_inoise_a transistor_inoise_a"),
                               ["model_inoise_a"])
    assert list(swapped["model_inoise_a"]) == [3e-12, 4e-12, 5e-12]


@pytest.mark.parametrize("header, last", [("freq_hz transistor_inoise_a", "1e6 5e-12"),
                                          ("freq_hz transistor_inoise_a model_inoise_a", "1e6 5e-12 nan"),
                                          ("freq_hz transistor_inoise_a model_inoise_a", "1e6 5e-12 high"),
                                          ("freq_hz transistor_inoise_a model_inoise_a", "1e6 5e-12")])
def test_garbled_named_table_fails(tmp_path, header, last):
    with pytest.raises(ValueError):
        plots.read_named(_noise_file(tmp_path / "noise.txt", header, last), ["freq_hz", "model_inoise_a"])


def test_noise_and_trim_plots_from_a_model_run(tmp_path):
    runs = plots.Runs(tmp_path / "run")
    (tmp_path / "run" / "netlists").mkdir(parents=True)
    (tmp_path / "run" / "netlists" / "bias.schematic.spice").write_text("* bias\n")
    (tmp_path / "run" / "netlists" / "tia_core.spice").write_text("* tia_core\n")
    for corner in plots.NOISE_CORNERS:
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        _noise_file(folder / "noise.txt")
    codes = "\n".join(f"{code} {4200 + 50 * code} {4201 + 50 * code} {4190 + 50 * code}" for code in range(32))
    (tmp_path / "run" / "spec" / "model" / "tt" / "rf_codes.txt").write_text(
        "code rf_ohm law_ohm transistor_zt_ohm\n" + codes + "\n")
    assert "tia_core extracted" in plots.plot_noise(runs, tmp_path)
    assert "rf_codes.txt" in plots.plot_trim(runs, tmp_path, with_model=True)
    # a table that skips a code fails
    (tmp_path / "run" / "spec" / "model" / "tt" / "rf_codes.txt").write_text(
        "code rf_ohm law_ohm transistor_zt_ohm\n" + codes.replace("\n5 ", "\n55 ") + "\n")
    with pytest.raises(ValueError):
        plots.plot_trim(runs, tmp_path, with_model=True)
    # a density that is not positive fails
    _noise_file(tmp_path / "run" / "spec" / "model" / "tt" / "noise.txt", last="1e6 0 6e-12")
    with pytest.raises(ValueError):
        plots.plot_noise(runs, tmp_path)


def test_command_with_a_missing_run_fails_and_leaves_the_plots(tmp_path):
    out = tmp_path / "plots"
    out.mkdir()
    (out / "zt.png").write_bytes(b"earlier plot")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("earlier text\n")
    code = plots.main(["--runs", str(tmp_path / "run"), "--run", "run A", "--out", str(out),
                       "--datasheet", str(sheet), "--leave-out", "yield,model"])
    assert code == 1
    assert (out / "zt.png").read_bytes() == b"earlier plot"
    assert sheet.read_text() == "earlier text\n"


def test_command_refuses_an_unknown_plot(tmp_path):
    assert plots.main(["--leave-out", "bode", "--out", str(tmp_path)]) == 2

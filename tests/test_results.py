"""baltrim.results: the results table read from run folders laid out as the sign-off tool leaves them
(tests/cases/results*: small hand-written logs)."""

from pathlib import Path

import pytest

from baltrim import results

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parent.parent / "signoff" / "baltrim.toml"


def _table(capsys, *args):
    code = results.main([*args, "--config", str(CONFIG)])
    out = capsys.readouterr()
    return code, out.out, out.err


def _row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_figures_at_each_corner(capsys):
    code, out, _ = _table(capsys, str(CASES / "results" / "spec"))
    assert code == 0
    wake = _row(out, "wake").split(" | ")
    assert wake[3] == "73.73"            # tt
    assert wake[4] == "none printed"     # ss_hot ran and printed nothing
    assert wake[5] == "not run"          # ss_cold
    assert "74.74" in _row(out, "wake_vref_1k")
    assert "73.96 to 74.04 (2 samples)" in _row(out, "zt_mismatch")
    assert "142.6" in _row(out, "bandwidth")
    # idd_awake is judged at tt only: elsewhere a dash when its bench did not run
    assert _row(out, "idd_awake").split(" | ")[4] == "-"


def test_only_run_leaves_out_rows_with_no_bench(capsys):
    code, out, _ = _table(capsys, str(CASES / "results" / "spec"), "--only-run")
    assert code == 0
    assert "| startup_off |" not in out
    assert "| wake |" in out


def test_needed_row_that_printed_nothing_fails(capsys):
    code, _, err = _table(capsys, str(CASES / "results" / "spec"), "--need", "wake,zt")
    assert code == 1
    assert "wake has no figure at ss_hot" in err


@pytest.mark.parametrize("case, says", [
    ("results_garbled/spec", "not a number"),        # wake_ns = 7x3.1
    ("results_nan/spec", "not a finite number"),     # wake_ns = nan
    ("results_twice/spec", "printed twice"),         # wake_ns 73.7 in run.log, 12.0 in post.log
    ("results_nolog/spec", "no log"),                # a run folder with a deck and no log
    ("no_such_folder", "no such folder"),
])
def test_unreadable_runs_fail(capsys, case, says):
    code, _, err = _table(capsys, str(CASES / case))
    assert code == 1
    assert says in err


def test_needed_rows_at_the_corners_asked_for(capsys):
    code, _, _ = _table(capsys, str(CASES / "results" / "spec"), "--corners", "tt", "--need", "wake,zt,bandwidth")
    assert code == 0
    code, _, err = _table(capsys, str(CASES / "results" / "spec"), "--corners", "tt", "--need", "startup_off")
    assert code == 1
    assert "startup_off has no figure at tt" in err

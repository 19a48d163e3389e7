"""Tests of the trim yield (baltrim/trim_yield.py): its statistics, headers, outputs and failures.

tests/cases/yield_samples.csv is a table of made-up samples at two conditions, with the answers worked out
by hand below. The block simulations and the model's run are replaced by stand-ins here (Zt equals Rf), so
no test runs ngspice; `make trim-yield-short` is the run on the simulator.
"""

import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from baltrim import model, trim, trim_yield

CASES = Path(__file__).resolve().parent / "cases"
SAMPLES = CASES / "yield_samples.csv"
T27, T85 = "t27_v1.20", "t85_v1.08"


def load():
    samples, labels = trim_yield.read_samples(SAMPLES)
    assert labels == [T27, T85]
    return samples


# ---- statistics -----------------------------------------------------------------------------------------

def test_window_edges():
    assert trim_yield.within(74.7) and trim_yield.within(73.3) and trim_yield.within(74.0)
    assert not trim_yield.within(74.701) and not trim_yield.within(73.299)


def test_fractions_by_hand():
    # counted: seeds 1, 2, 3, 4 (rejected) and 6; seed 5 failed and is left out of the fractions.
    # before, t27: 73.80 and 74.60 in (seeds 1, 6); 75.00, 73.00, 78.00 out -> 2/5
    # before, t85: 73.90 in; 75.10, 73.20, 78.10, 74.75 out -> 1/5; both together: seed 1 -> 1/5
    # after, t27: 74.02, 74.69 (+0.69), 73.31 (-0.69), 73.95 in; seed 4 rejected counts out -> 4/5
    # after, t85: 74.10, 74.05 in; 74.71 (+0.71), 73.28 (-0.72) out -> 2/5; both: seeds 1 and 6 -> 2/5
    summary = trim_yield.summarize(load(), [T27, T85])
    assert summary.samples == 6 and summary.counted == 5
    assert [s.seed for s in summary.rejected] == [4] and [s.seed for s in summary.failed] == [5]
    assert summary.before == {T27: 2, T85: 1, "all": 1}
    assert summary.after == {T27: 4, T85: 2, "all": 2}


def test_worst_error_is_the_greatest_magnitude_in_either_order():
    samples = load()
    for order in (samples, samples[::-1]):
        error, seed, name = trim_yield.summarize(order, [T27, T85]).worst
        assert (seed, name) == (3, T85) and error == pytest.approx(-0.72)
    # seed 2 made worse on the high side: now it is the worst, in either order
    samples[1].after[T85] = 74.73
    for order in (samples, samples[::-1]):
        error, seed, name = trim_yield.summarize(order, [T27, T85]).worst
        assert (seed, name) == (2, T85) and error == pytest.approx(0.73)


def test_summary_text_names_fractions_and_the_parts_left_out():
    text = trim_yield.summary_text(trim_yield.summarize(load(), [T27, T85]), "cells.spice", 3, 600.0,
                                   date="2026-01-01 00:00")
    assert re.search(rf"{T27}\s+2/5 \(40\.0 %\)\s+4/5 \(80\.0 %\)", text)
    assert re.search(rf"{T85}\s+1/5 \(20\.0 %\)\s+2/5 \(40\.0 %\)", text)
    assert re.search(r"all together\s+1/5 \(20\.0 %\)\s+2/5 \(40\.0 %\)", text)
    assert "worst after-trim error: -0.720 dB (seed 3, t85_v1.08)" in text
    assert "rejected: 1\n  seed 4:" in text and "failed: 1\n  seed 5: RuntimeError" in text
    assert "10.0 min wall time, 3 worker(s)" in text and "2026-01-01" in text and "cells.spice" in text


@pytest.mark.parametrize("name", ["yield_samples_nan.csv", "yield_samples_status.csv", "yield_samples_header.csv"])
def test_garbled_samples_fail(name):
    with pytest.raises(ValueError):
        samples, labels = trim_yield.read_samples(CASES / name)
        trim_yield.summarize(samples, labels)


def test_a_part_without_a_figure_fails_the_statistics():
    samples = load()
    del samples[0].after[T85]
    with pytest.raises(ValueError):
        trim_yield.summarize(samples, [T27, T85])
    samples = load()
    samples[0].before[T27] = math.nan
    with pytest.raises(ValueError):
        trim_yield.summarize(samples, [T27, T85])


def test_samples_file_round_trip(tmp_path):
    samples = load()
    trim_yield.write_samples(tmp_path / "samples.csv", samples)
    again, labels = trim_yield.read_samples(tmp_path / "samples.csv")
    assert labels == [T27, T85] and again == samples


# ---- headers --------------------------------------------------------------------------------------------

def test_statistical_section_takes_the_mismatch_models():
    lines = trim_yield.statistical_section(CASES / "yield_corner.lib", "x_tt", "/kit")
    assert lines[1:] == [".param x_a_norm = 1.0", ".include /kit/x_stat.lib", ".include /kit/x_mismatch.lib",
                         ".include /kit/x_mod_mismatch.lib"]
    # no _mismatch section: the _stat section as it stands
    lines = trim_yield.statistical_section(CASES / "yield_corner.lib", "y_tt", "/kit")
    assert lines[1:] == [".param y_b_norm = 2.0", ".include /kit/y_stat.lib", ".include /kit/y_mod.lib"]


@pytest.mark.parametrize("typical", ["z_tt", "w_tt"])
def test_a_section_that_draws_nothing_or_is_missing_fails(typical):
    with pytest.raises(ValueError):
        trim_yield.statistical_section(CASES / "yield_corner.lib", typical, "/kit")


def test_header_of_the_kit():
    text = trim_yield.write_header(37, 85, 1.08)
    lines = text.splitlines()
    assert ".option seed=37 method=gear reltol=1e-4" in lines
    assert [line for line in lines if line.startswith(".temp")] == [".temp 85"]
    assert ".param vdd=1.08" in lines and ".param vref=0.65" in lines
    includes = [Path(line.split()[1]).name for line in lines if line.startswith(".include")]
    for name in ("sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib",
                 "resistors_stat.lib", "resistors_mod_mismatch.lib", "capacitors_stat.lib",
                 "capacitors_mod_mismatch.lib", "sg13g2_moshv_stat.lib", "sg13g2_hbt_stat.lib",
                 "sg13g2_bondpad.lib"):
        assert name in includes, name
    # the models that draw nothing per device are not loaded beside the ones that do
    assert "sg13g2_moslv_mod.lib" not in includes and "resistors_mod.lib" not in includes
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))
    assert ".param sg13g2_lv_nmos_vfbo_norm   = 1.0" in lines


@pytest.mark.parametrize("seed", [0, -1, 1.5, "3", True])
def test_header_refuses_a_seed_that_is_not_a_positive_integer(seed):
    with pytest.raises(ValueError):
        trim_yield.write_header(seed, models=[])


# ---- samples, with stand-ins for the block simulations and the model --------------------------------------

TABLE = trim.load_table()
SCALE = {1: 1.0, 2: 1.06, 3: 1.5, 4: 1.0}


def stand_in_blocks(header, netlist, folder, conditions, code=16):
    """Rf of seed s: SCALE[s] x the design table at every code, except that seed 2's network at code 10
    is 10 % above that; its trim law (r0 + bits x w) is fitted without that step."""
    seed = int(re.search(r"seed=(\d+)", header).group(1))
    rf = [SCALE[seed] * t for t in TABLE]
    if seed == 2:
        rf[10] *= 1.1
    law = (SCALE[seed] * TABLE[0], tuple(SCALE[seed] * (TABLE[1 << k] - TABLE[0]) for k in range(5)))
    # the transistors' Zt at each code: 1 % above Rf; the amplifier's figures are not read here
    return [model.Blocks(temp_c=t, vdd_v=v, a0=1e3, fp1_hz=1e6, fp2_hz=1e9, fz_hz=-1e10, cin_f=1e-13,
                         cf_f=3e-13, rf_ohm=tuple(rf), r0_ohm=law[0], w_ohm=law[1], law_residual_ohm=0.0,
                         zt_ohm=tuple(1.01 * r for r in rf)) for t, v in conditions]


def stand_in_response(blocks, code, temp_c, vdd_v, folder, osdi=None, sweep=False):
    """Zt = Rf from the Blocks' trim law; NaN where the run folder's name holds "nan"."""
    rf = blocks.r0_ohm + sum((code >> k & 1) * w for k, w in enumerate(blocks.w_ohm))
    return {"zt1m_ohm": math.nan if "nan" in Path(folder).name else rf}


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(model, "block_parameters", stand_in_blocks)
    monkeypatch.setattr(model, "model_response", stand_in_response)
    monkeypatch.setattr(trim_yield, "check_draws", lambda folder, models=None: [])
    # the outline netlist has no nets for the wells' diodes nor a feedback network: its copy is taken as it is
    monkeypatch.setattr(trim_yield.trimmed, "bench_netlist",
                        lambda netlist, folder: Path(shutil.copy(netlist, Path(folder) / "cells_wells.spice")))


def sample(seed, tmp_path, conditions=trim_yield.CONDITIONS, name=None):
    return trim_yield.run_sample(seed, CASES / "yield_cells.spice", conditions,
                                 tmp_path / (name or f"seed_{seed}"), models=[])


def test_a_sample_on_target_keeps_code_16(stand_ins, tmp_path):
    s = sample(1, tmp_path)
    assert s.status == "ok" and s.code == 16
    assert s.zt16_db == pytest.approx(20 * math.log10(5008.6))
    assert s.zt16_transistors_db == pytest.approx(20 * math.log10(1.01 * 5008.6), abs=1e-4)
    assert set(s.before) == set(s.after) == set(trim_yield.LABELS)


def test_after_trim_takes_rf_from_the_network_run_at_the_picked_code(stand_ins, tmp_path):
    # Zt16 = 1.06 x 5008.6 = 5309.1: the table's code 10 (4704.3 -> 4986.6 ohm, -0.044 dB) beats code 11
    # (4755.4 -> 5040.7 ohm, +0.050 dB). The network's own run at code 10 is 10 % high: 5485.2 ohm,
    # 74.78 dBOhm, outside the window, where the fitted law would give 4986.6 ohm (73.96 dBOhm).
    s = sample(2, tmp_path)
    assert s.status == "ok" and s.code == 10
    assert s.after[T27] == pytest.approx(20 * math.log10(1.06 * 4704.3 * 1.1))
    assert not trim_yield.within(s.after[T27])
    assert s.before[T27] == pytest.approx(20 * math.log10(1.06 * 5008.6))


def test_a_part_out_of_range_is_rejected_not_clamped(stand_ins, tmp_path):
    s = sample(3, tmp_path)
    assert s.status == "rejected" and s.code is None and s.after == {}
    assert s.before[T27] == pytest.approx(20 * math.log10(1.5 * 5008.6))
    assert "reject" in s.note


def test_a_nan_zt_fails_the_sample_and_is_not_a_rejection(stand_ins, tmp_path):
    s = sample(1, tmp_path, name="seed_nan")
    assert s.status == "failed" and s.code is None and "not a positive finite number" in s.note


def test_a_failing_simulation_fails_the_sample(stand_ins, tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("ngspice run blocks failed: timestep too small")
    monkeypatch.setattr(model, "block_parameters", broken)
    s = sample(1, tmp_path)
    assert s.status == "failed" and "timestep too small" in s.note


def test_a_block_run_without_the_transistors_zt_fails_the_sample(stand_ins, tmp_path, monkeypatch):
    def without(header, netlist, folder, conditions, code=16):
        return [dataclasses.replace(b, zt_ohm=b.zt_ohm[:16]) for b in stand_in_blocks(header, netlist, folder, conditions)]
    monkeypatch.setattr(model, "block_parameters", without)
    s = sample(1, tmp_path)
    assert s.status == "failed" and "no transistor Zt at code 16" in s.note


def test_block_parameters_of_another_condition_fail(stand_ins, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "block_parameters",
                        lambda header, netlist, folder, conditions, code=16: stand_in_blocks(
                            header, netlist, folder, conditions[::-1]))
    assert sample(1, tmp_path).status == "failed"


def test_the_run_writes_its_outputs_and_exits_non_zero_on_a_failed_sample(stand_ins, tmp_path, monkeypatch):
    # seeds 1 to 4: ok, ok, rejected, and seed 4 made to fail (its run folder's name carries "nan")
    monkeypatch.setattr(trim_yield, "_run_one", lambda job: trim_yield.run_sample(
        job[0], job[1], job[2], job[3].with_name("seed_nan") if job[0] == 4 else job[3], job[4]))
    code = trim_yield.main(["--netlist", str(CASES / "yield_cells.spice"), "--samples", "4",
                            "--trim-condition-only", "--out", str(tmp_path)])
    assert code == 1
    samples, labels = trim_yield.read_samples(tmp_path / "samples.csv")
    assert labels == [T27] and [s.status for s in samples] == ["ok", "ok", "rejected", "failed"]
    text = (tmp_path / "summary.txt").read_text()
    assert "samples: 4 (ok 2, rejected 1, failed 1)" in text and "  seed 4: RuntimeError" in text
    assert "(baltrim extracted)" in text and "1 worker(s)" in text
    assert "with the macro's drawn n-wells" in text and (tmp_path / "cells_wells.spice").is_file()


def test_summarize_an_existing_file(capsys):
    assert trim_yield.main(["--summarize", str(SAMPLES)]) == 1   # seed 5 failed
    assert "all together" in capsys.readouterr().out
    with pytest.raises(ValueError):
        trim_yield.main(["--summarize", str(CASES / "yield_samples_nan.csv")])


def test_a_missing_netlist_fails_and_names_how_to_make_it(tmp_path):
    with pytest.raises(RuntimeError, match="signoff run signoff/baltrim.toml"):
        trim_yield.main(["--netlist", str(tmp_path / "cells.spice"), "--samples", "1", "--out", str(tmp_path)])


def test_a_netlist_without_the_macro_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* bias\n.subckt bias vdd vss pd ibn hold holdb\n.ends\n")
    with pytest.raises(RuntimeError, match="no subcircuit baltrim"):
        trim_yield.check_netlist(path)


def test_each_samples_largest_run_is_recorded_and_the_largest_of_all_summarized(stand_ins, tmp_path, monkeypatch):
    from baltrim import trimmed

    # stand-in block runs that leave the memory of two ngspice runs, as run_ngspice records it (kB)
    def with_runs(header, netlist, folder, conditions, code=16):
        trimmed.RUNS.extend([("blocks", 10.0, 300 * 1024), ("model_ac", 1.0, 40 * 1024)])
        return stand_in_blocks(header, netlist, folder, conditions)
    monkeypatch.setattr(model, "block_parameters", with_runs)
    samples = [sample(seed, tmp_path, [trim_yield.TRIM_CONDITION]) for seed in (1, 2)]
    assert [s.peak_mb for s in samples] == [300, 300]
    samples[1].peak_mb = 512.4
    trim_yield.write_samples(tmp_path / "samples.csv", samples)
    again, labels = trim_yield.read_samples(tmp_path / "samples.csv")
    assert [s.peak_mb for s in again] == [300, 512]
    summary = trim_yield.summarize(again, labels)
    assert summary.peak == (512, 2)
    assert "largest ngspice run: 512 MB peak memory (seed 2)" in trim_yield.summary_text(summary, "x", 1, 1.0)

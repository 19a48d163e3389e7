"""The post scripts of the wake, burst and bias start-up benches on synthetic waveform files with known
answers."""

import math

import numpy as np
import pytest

from baltrim import benchpost, prbs


def _write(path, t, *columns):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.12e} {column[k]:.12e}" for column in columns) + "\n")


def _wake_signal(t, current, zt, tau, offset=0.0, final_scale=1.0, delay=0.0):
    """A macro that wakes with a first-order settling, then sees +10 % of its light at 1.2 us and the
    dark from 1.6 us."""
    on = t >= 0.1e-6 + delay
    def rise(start, time_constant):
        return 1 - np.exp(-np.maximum(t - start, 0.0) / time_constant)

    signal = current * zt * final_scale * rise(0.1e-6 + delay, tau)
    signal += 0.1 * current * zt * rise(1.2e-6, 5e-9)
    signal -= 1.1 * current * zt * final_scale * rise(1.6e-6, 5e-9)
    return 0.65 + offset + np.where(on, signal, 0.0)


def _wake_files(folder, tau=30e-9, zt=5000.0, **kwargs):
    t = np.linspace(0, 2.0e-6, 20001)
    pd = np.where(t < 0.1e-6, 1.2, 0.0)
    ref = np.full(len(t), 0.65)
    _write(folder / "wake.txt", t, pd, _wake_signal(t, 20e-6, zt, tau, **kwargs), ref, ref)


def _wake_extra_files(folder, taus=(40e-9, 50e-9), zt=5000.0, **kwargs):
    t = np.linspace(0, 2.0e-6, 20001)
    pd = np.where(t < 0.1e-6, 1.2, 0.0)
    ref = np.full(len(t), 0.65)
    b, c, e = (_wake_signal(t, current, zt, tau, **kwargs) for current, tau in zip((60e-6, 20e-6, 5e-6), taus + (30e-9,)))
    _write(folder / "wake.txt", t, pd, b, ref, ref, c, ref, ref + 0.002 * (t >= 0.1e-6), ref, e, ref)


def _values(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_wake_known_answer(tmp_path, capsys):
    _wake_files(tmp_path)
    benchpost.wake(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["wake_ns"]) == pytest.approx(30e-9 * math.log(100) * 1e9, rel=0.01)
    assert float(values["wake_zt_ohm"]) == pytest.approx(5000, rel=0.01)


def test_wake_extra_known_answer(tmp_path, capsys):
    _wake_extra_files(tmp_path)
    benchpost.wake_extra(tmp_path, {})
    values = _values(capsys.readouterr().out)
    for name, tau in (("wake60_ns", 40e-9), ("wake_hiz_ns", 50e-9)):
        assert float(values[name]) == pytest.approx(tau * math.log(100) * 1e9, rel=0.01), name
    assert float(values["wake60_zt_large_ohm"]) == pytest.approx(5000, rel=0.01)


@pytest.mark.parametrize("offset", [0.008, -0.008])
def test_wake_with_an_output_offset_is_judged_from_it(tmp_path, capsys, offset):
    # 8 mV of offset on a 100 mV signal: the settled signal is 8 % off Zt x I, but offset + Zt x I exactly
    _wake_files(tmp_path, offset=offset)
    benchpost.wake(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["wake_offset_mv"]) == pytest.approx(offset * 1e3, abs=0.05)
    # the band is 1 % of the final signal, offset included
    signal = 20e-6 * 5000
    expected = 30e-9 * math.log(signal / (0.01 * (signal + offset)))
    assert float(values["wake_ns"]) == pytest.approx(expected * 1e9, rel=0.01)


def test_wake_copy_returns_what_it_prints(capsys):
    t = np.linspace(0, 2.0e-6, 20001)
    got = benchpost.wake_copy("x_ns", t, 0.1e-6, _wake_signal(t, 20e-6, 5000.0, 30e-9), np.full(len(t), 0.65),
                              20e-6, large_signal=False)
    assert float(_values(capsys.readouterr().out)["x_ns"]) == pytest.approx(got * 1e9, abs=1e-3)
    assert benchpost.wake_copy("x_ns", t, 0.1e-6, np.full(len(t), 0.65), np.full(len(t), 0.65), 20e-6,
                               large_signal=False) is None


def test_wake_of_a_dead_macro_prints_no_figure(tmp_path, capsys):
    _wake_files(tmp_path, zt=1.0)
    benchpost.wake(tmp_path, {})
    out = capsys.readouterr().out
    assert "wake_ns =" not in out and "no figure" in out


def test_wake_of_a_stuck_macro_with_an_offset_prints_no_figure(tmp_path, capsys):
    # asleep for ever: the output sits at vref + 50 mV, light or none
    t = np.linspace(0, 2.0e-6, 20001)
    pd = np.where(t < 0.1e-6, 1.2, 0.0)
    _write(tmp_path / "wake.txt", t, pd, np.full(len(t), 0.70), np.full(len(t), 0.65), np.full(len(t), 0.65))
    benchpost.wake(tmp_path, {})
    out = capsys.readouterr().out
    assert "wake_ns =" not in out and "no figure" in out


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_wake_whose_final_signal_is_off_prints_no_figure(tmp_path, capsys, scale):
    # the step at the end says 5 kohm, but the settled signal is 80 % (120 %) of 20 uA x 5 kohm
    _wake_files(tmp_path, final_scale=scale)
    benchpost.wake(tmp_path, {})
    assert "wake_ns =" not in capsys.readouterr().out


def test_wake_missing_file_fails(tmp_path):
    assert benchpost.main(["wake", str(tmp_path)]) == 1


def test_wake_garbled_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("0 1.2 0 0.7 0 0.65 0 0.65\nnot numbers\n")
    assert benchpost.main(["wake", str(tmp_path)]) == 1


def _glitch_files(folder, dip, final, sign=1, pin_sag=0.0):
    """A wake that dips `dip` V past the source's level at 0.2 us, then settles on the source's level
    + sign x final; the pin (third column) sags by pin_sag while the source (fourth) stays at 0.65 V."""
    t = np.linspace(0, 2.0e-6, 20001)
    pd = np.where(t < 0.1e-6, 1.2, 0.0)
    settle = 1 - np.exp(-np.maximum(t - 0.25e-6, 0.0) / 30e-9)
    bump = np.maximum(0.0, 1 - np.abs(t - 0.2e-6) / 20e-9)
    out = 0.65 + sign * (final * settle * (t >= 0.25e-6) - dip * bump)
    pin = 0.65 - pin_sag * (t >= 0.1e-6)
    _write(folder / "wake.txt", t, pd, out, pin, np.full(len(t), 0.65))


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_known_answer_either_sign(tmp_path, capsys, sign):
    # 20 mV past the source's level against a 100 mV final signal: 20 %, whichever way the signal goes
    _glitch_files(tmp_path, dip=0.020, final=0.100, sign=sign)
    benchpost.wake(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["glitch_pct"]) == pytest.approx(20.0, abs=0.05)


def test_glitch_is_from_the_source_not_the_pin(tmp_path, capsys):
    # the pin sags 15 mV: measured from it, the 20 mV dip would read 5 mV (5 %)
    _glitch_files(tmp_path, dip=0.020, final=0.100, pin_sag=0.015)
    benchpost.wake(tmp_path, {})
    assert float(_values(capsys.readouterr().out)["glitch_pct"]) == pytest.approx(20.0, abs=0.05)


def test_glitch_inside_the_band_is_zero_and_an_overshoot_counts(tmp_path, capsys):
    _glitch_files(tmp_path, dip=-0.050, final=0.100)      # a bump up to 50 mV, inside 0 to 100 mV
    benchpost.wake(tmp_path, {})
    assert float(_values(capsys.readouterr().out)["glitch_pct"]) == pytest.approx(0.0, abs=0.05)
    _glitch_files(tmp_path, dip=-0.130, final=0.100)      # a bump to 130 mV: 30 mV past the final level
    benchpost.wake(tmp_path, {})
    assert float(_values(capsys.readouterr().out)["glitch_pct"]) == pytest.approx(30.0, abs=0.05)


def test_glitch_of_a_dead_macro_prints_no_figure(tmp_path, capsys):
    _glitch_files(tmp_path, dip=0.020, final=0.001)
    benchpost.wake(tmp_path, {})
    out = capsys.readouterr().out
    assert "glitch_pct =" not in out and "no figure" in out


def test_wake_extra_glitches_and_the_source_of_copy_c(tmp_path, capsys):
    _wake_extra_files(tmp_path)
    benchpost.wake_extra(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["glitch60_pct"]) == pytest.approx(0.0, abs=0.01)
    # copy d sits 2 mV above its source from pd's fall: no glitch outside 0 to 2 mV, an offset of 2 mV
    assert float(values["glitch_dark_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(values["dark_offset_mv"]) == pytest.approx(2.0, abs=1e-3)


def test_wake_extra_missing_column_fails(tmp_path):
    t = np.linspace(0, 2.0e-6, 101)
    _write(tmp_path / "wake.txt", t, *[np.full(len(t), 0.65)] * 5)
    assert benchpost.main(["wake_extra", str(tmp_path)]) == 1
    # the eight columns of the deck before copy e are refused too
    _write(tmp_path / "wake.txt", t, *[np.full(len(t), 0.65)] * 8)
    assert benchpost.main(["wake_extra", str(tmp_path)]) == 1


def _wake_extra_e(folder, dip, final):
    """wake.txt of wake_extra whose copy e (the last two columns) dips `dip` V under its source at 0.2 us
    and then settles on its source's level + final; the other copies as _wake_extra_files."""
    _wake_extra_files(folder)
    t, columns = benchpost.measure.read_wrdata(folder / "wake.txt", 10)
    settle = 1 - np.exp(-np.maximum(t - 0.25e-6, 0.0) / 30e-9)
    bump = np.maximum(0.0, 1 - np.abs(t - 0.2e-6) / 20e-9)
    columns[8] = 0.65 + final * settle * (t >= 0.25e-6) - dip * bump
    _write(folder / "wake.txt", t, *columns)


def test_wake_extra_glitch5_in_mv_and_percent(tmp_path, capsys):
    # 5 uA x 5 kohm = 25 mV of signal; a 10 mV dip under the source: 10 mV, 40 %
    _wake_extra_e(tmp_path, dip=0.010, final=0.025)
    benchpost.wake_extra(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["glitch5_mv"]) == pytest.approx(10.0, abs=0.01)
    assert float(values["glitch5_pct"]) == pytest.approx(40.0, abs=0.1)
    assert float(values["glitch5_signal_mv"]) == pytest.approx(25.0, abs=0.01)


def test_wake_extra_glitch5_of_a_dead_copy_prints_no_figure(tmp_path, capsys):
    # 2 mV of signal where 5 uA x 74 dBOhm is 25 mV: neither figure
    _wake_extra_e(tmp_path, dip=0.010, final=0.002)
    benchpost.wake_extra(tmp_path, {})
    out = capsys.readouterr().out
    assert "glitch5_mv =" not in out and "glitch5_pct =" not in out and "no figure" in out
    assert "glitch_dark_mv =" in out


def _share_files(folder, a_signal=0.1, b_signal=0.1, kick=0.010, release=0.19e-6, peak=150e-6, hold_falls=True):
    """vref_share.txt: b's pd falls at 0.1 us, its hold at `release`; the pin's current from b rises to
    `peak` while held; out_a steps by `kick` at 0.15 us and recovers with 10 ns; out_b settles from the
    release with 20 ns onto the source + b_signal."""
    t = np.linspace(0, 1.2e-6, 12001)
    pd = np.where(t < 0.1e-6, 1.2, 0.0)
    hold = np.where((t < release) | (not hold_falls), 1.2, 0.0)
    source = np.full(len(t), 0.65)
    after = np.maximum(t - 0.15e-6, 0.0)
    out_a = 0.65 + a_signal + kick * (t >= 0.15e-6) * np.exp(-after / 10e-9)
    out_b = 0.65 + b_signal * (t >= release) * (1 - np.exp(-np.maximum(t - release, 0.0) / 20e-9))
    vref = source + 50 * kick / 50 * (t >= 0.15e-6) * np.exp(-after / 10e-9)
    i_pin = np.where(t < 0.1e-6, -20e-6, np.where(t < release, peak * np.minimum(1.0, (t - 0.1e-6) / 50e-9), 0.0))
    _write(folder / "vref_share.txt", t, pd, hold, out_a, out_b, vref, source, i_pin)


def test_vref_share_known_answer(tmp_path, capsys):
    _share_files(tmp_path)
    benchpost.vref_share(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["a_disturb_mv"]) == pytest.approx(10.0, abs=0.01)
    assert float(values["a_disturb_pct"]) == pytest.approx(10.0, abs=0.01)
    assert float(values["b_held_ns"]) == pytest.approx(90.0, abs=0.2)
    assert float(values["vref_held_peak_ua"]) == pytest.approx(150.0, abs=0.1)
    assert float(values["b_wake_ns"]) == pytest.approx(90 + 20 * math.log(100), abs=0.5)


@pytest.mark.parametrize("case", [dict(a_signal=0.002), dict(b_signal=0.002), dict(a_signal=0.3),
                                  dict(hold_falls=False), dict(release=0.0)])
def test_vref_share_of_a_dead_copy_prints_no_figure(tmp_path, capsys, case):
    _share_files(tmp_path, **case)
    benchpost.vref_share(tmp_path, {})
    out = capsys.readouterr().out
    assert "a_disturb_mv =" not in out and "vref_held_peak_ua =" not in out and "no figure" in out


def test_vref_share_missing_file_fails(tmp_path):
    assert benchpost.main(["vref_share", str(tmp_path)]) == 1


def _junction_files(folder, signal=0.3, released=True, n1_dip=0.45):
    """junctions.txt: asleep to 0.1 us, then n1 falls to vdd - n1_dip; every other well at its p+ level."""
    t = np.linspace(0, 1.2e-6, 1201)
    awake = t >= 0.2e-6
    nets = {name: np.full(len(t), 0.65) for name in benchpost.JUNCTION_NETS}
    nets["pd"] = np.where(t < 0.1e-6, 1.2, 0.0)
    nets["vdd"] = np.full(len(t), 1.2)
    nets["hold"] = np.where(awake & released, 0.0, 1.2)
    nets["out"] = 0.65 + signal * awake
    nets["n1"] = np.where(awake, 1.2 - n1_dip, 1.2)
    nets["nd"] = nets["vdd"].copy()
    nets["vrz"] = nets["n1"] - 0.3        # Mz's junction on n1 forward by 0.3 V, on x by 0.35 V at one point
    nets["x"] = nets["n1"] + 0.05 * (np.abs(t - 0.5e-6) < 1e-9)
    nets["n1r"] = nets["vrz"] + 0.2
    for name in ("c0", "c1", "c2", "c3", "c4"):
        nets[name] = nets["out"].copy()
    for name in ("s2", "vbnc", "sd", "y"):
        nets[name] = np.full(len(t), 1.0)
    _write(folder / "junctions.txt", t, *(nets[name] for name in benchpost.JUNCTION_NETS))


def test_junctions_known_answer(tmp_path, capsys):
    _junction_files(tmp_path)
    benchpost.junctions(tmp_path, {})
    values = _values(capsys.readouterr().out)
    assert float(values["fwd_n1_mv"]) == pytest.approx(450.0, abs=0.01)
    assert float(values["fwd_nd_mv"]) == pytest.approx(0.0, abs=0.01)
    assert float(values["fwd_vrz_mz_mv"]) == pytest.approx(350.0, abs=0.01)
    assert float(values["fwd_vrz_mzr_mv"]) == pytest.approx(200.0, abs=0.01)
    assert float(values["fwd_vrz_mv"]) == pytest.approx(350.0, abs=0.01)
    assert float(values["fwd_vrz_mz_end_mv"]) == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("case", [dict(signal=0.01), dict(released=False)])
def test_junctions_of_a_dead_macro_prints_no_figure(tmp_path, capsys, case):
    _junction_files(tmp_path, **case)
    benchpost.junctions(tmp_path, {})
    out = capsys.readouterr().out
    assert "fwd_n1_mv =" not in out and "no figure" in out


def _burst_file(folder, zt=5000.0, tau=0.2e-9, delay=2e-9):
    t = np.linspace(0, 430e-9, 43001)
    points = prbs.pwl_points()
    current = np.interp(t - delay, [p[0] for p in points] + [1.0], [p[1] for p in points] + [points[-1][1]])
    signal = np.zeros_like(t)
    for k in range(1, len(t)):    # a first-order response
        dt = t[k] - t[k - 1]
        signal[k] = signal[k - 1] + (current[k] * zt - signal[k - 1]) * (1 - math.exp(-dt / tau))
    _write(folder / "burst.txt", t, 0.65 + signal, np.full(len(t), 0.65))


def test_burst_clean_eye_is_near_100(tmp_path, capsys):
    _burst_file(tmp_path)
    benchpost.burst(tmp_path, {})
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(values["eye_pct"]) > 99
    # the first edge's 50 % point: the 2 ns ramp's middle, plus the bench delay and about tau of lag
    assert float(values["burst_delay_ns"]) == pytest.approx(2.0 + 0.2, abs=0.1)


def test_burst_slow_response_closes_the_eye(tmp_path, capsys):
    _burst_file(tmp_path, tau=1.5e-9)
    benchpost.burst(tmp_path, {})
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # a 1.5 ns time constant leaves a lone '1' short and a '0' after a run of ones high at the centres
    assert float(values["eye_pct"]) < 90


def test_burst_with_half_the_swing_prints_no_figure(tmp_path, capsys):
    _burst_file(tmp_path, zt=2500.0)
    benchpost.burst(tmp_path, {})
    assert "eye_pct =" not in capsys.readouterr().out


def test_unknown_job_is_refused(tmp_path):
    assert benchpost.main(["nothing", str(tmp_path)]) == 2


# ---- bias_start: the bias alone into the core, from the power-down state ----

TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ"}


def _bias_start_files(folder, final_scale=1.0, tau=20e-9, log="Note: Dynamic gmin stepping completed\n"):
    """pd falls at 20 ns; ibn rises after 10 ns with a first-order settling to final_scale x design."""
    from baltrim.bias_design import design_ibn

    t = np.linspace(0, 2.02e-6, 20201)
    pd = np.where(t < 20e-9, 1.2, 0.0)
    final = final_scale * design_ibn("tt", 27, "typ")
    ibn = final * (1 - np.exp(-np.maximum(t - 30e-9, 0.0) / tau))
    _write(folder / "bias_start.txt", t, pd, ibn)
    (folder / "run.log").write_text(log)


def test_bias_start_known_answer(tmp_path, capsys):
    _bias_start_files(tmp_path)
    benchpost.bias_start(tmp_path, TT)
    # 10 ns of delay after pd's 50 % point, then tau ln 100
    assert float(_values(capsys.readouterr().out)["startup_ns"]) == pytest.approx(10 + 20 * math.log(100), abs=0.3)


@pytest.mark.parametrize("scale", [0.75, 1.25, 0.0])
def test_bias_start_off_its_design_current_prints_no_figure(tmp_path, capsys, scale):
    _bias_start_files(tmp_path, final_scale=scale)
    benchpost.bias_start(tmp_path, TT)
    assert "startup_ns" not in _values(capsys.readouterr().out)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Warning: source stepping failed"])
def test_bias_start_after_a_failed_operating_point_prints_no_figure(tmp_path, capsys, line):
    _bias_start_files(tmp_path, log=f"Note: Starting dynamic gmin stepping\n{line}\n")
    benchpost.bias_start(tmp_path, TT)
    out = capsys.readouterr().out
    assert "startup_ns" not in _values(out) and "operating point failed" in out


def test_bias_start_missing_log_fails(tmp_path):
    _bias_start_files(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        benchpost.bias_start(tmp_path, TT)

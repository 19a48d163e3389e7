"""The post scripts of the wake and burst benches on synthetic waveform files with known answers."""

import math

import numpy as np
import pytest

from baltrim import benchpost, prbs


def _write(path, t, *columns):
    with open(path, "w") as handle:
        for k, time in enumerate(t):
            handle.write(" ".join(f"{time:.12e} {column[k]:.12e}" for column in columns) + "\n")


def _wake_files(folder, tau=(30e-9, 40e-9, 50e-9), zt=5000.0, final_scale=1.0, delay=0.0):
    t = np.linspace(0, 3.6e-6, 36001)
    pd = np.where(t < 1e-6, 1.2, 0.0)
    cols = [pd]
    for k, current in enumerate((20e-6, 60e-6, 20e-6)):
        step = np.where(t >= 3.2e-6, 0.1 * current * zt * (1 - np.exp(-(t - 3.2e-6) / 5e-9)), 0.0)
        on = t >= 1e-6 + delay
        signal = np.where(on, current * zt * final_scale * (1 - np.exp(-(t - 1e-6 - delay) / tau[k])), 0.0) + step
        cols += [0.65 + signal, np.full(len(t), 0.65)]
    _write(folder / "wake.txt", t, *cols)


def test_wake_known_answer(tmp_path, capsys):
    _wake_files(tmp_path)
    benchpost.wake(tmp_path, {})
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    for name, tau in (("wake_ns", 30e-9), ("wake60_ns", 40e-9), ("wake_hiz_ns", 50e-9)):
        assert float(values[name]) == pytest.approx(tau * math.log(100) * 1e9, rel=0.01), name
    assert float(values["wake_zt_ohm"]) == pytest.approx(5000, rel=0.01)


def test_wake_of_a_dead_macro_prints_no_figure(tmp_path, capsys):
    _wake_files(tmp_path, zt=1.0)
    benchpost.wake(tmp_path, {})
    out = capsys.readouterr().out
    assert "wake_ns =" not in out and "no figure" in out


def test_wake_whose_final_signal_is_off_prints_no_figure(tmp_path, capsys):
    # the step at the end says 5 kohm, but the settled signal is only 80 % of 20 uA x 5 kohm
    _wake_files(tmp_path, final_scale=0.8)
    benchpost.wake(tmp_path, {})
    assert "wake_ns =" not in capsys.readouterr().out


def test_wake_missing_file_fails(tmp_path):
    assert benchpost.main(["wake", str(tmp_path)]) == 1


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

"""Figures of a frequency response (baltrim.frequency), as the benches and the loop model take them:
known answers, both signs, responses that have no such figure."""

import math

import numpy as np
import pytest

from baltrim import frequency

F = np.logspace(5, 10, 2001)


def _second_order(f0, q):
    s = 1j * F / f0
    return 5000 / (s ** 2 + s / q + 1)


def test_ac_figures_butterworth():
    zt_db, bw, peak = frequency.ac_figures(F, _second_order(100e6, 1 / math.sqrt(2)))
    assert zt_db == pytest.approx(20 * math.log10(5000), abs=1e-3)
    assert bw == pytest.approx(100, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=1e-3)


def test_ac_figures_peaking_known_answer():
    q = 1.0
    _, bw, peak = frequency.ac_figures(F, _second_order(100e6, q))
    assert peak == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.01)
    # a Q = 1 second order has its -3 dB point at 1.272 f0
    assert bw == pytest.approx(127.2, rel=5e-3)


def test_ac_figures_refuses_a_response_that_never_falls():
    with pytest.raises(RuntimeError):
        frequency.ac_figures(F, np.full(len(F), 5000.0 + 0j))


def _probe_runs(a0, ro, rf, cin, p1):
    """Node solutions of an inverting amplifier (gain -a0/(1 + s/p1), output resistance ro) with Rf from fb
    to the input and Cin at the input, probed between out and fb: (vx1, ii1, vx2, ii2) and the true T."""
    out = {k: [] for k in ("vx1", "ii1", "vx2", "ii2")}
    true = []
    for f in F:
        s = 2j * math.pi * f
        a = a0 / (1 + s / p1)
        # unknowns: v(out), v(fb), v(in), i(vprobe); rows: probe, KCL out, KCL fb, KCL in
        m = np.array([[1, -1, 0, 0],
                      [-1 / ro, 0, -a / ro, -1],
                      [0, -1 / rf, 1 / rf, 1],
                      [0, 1 / rf, -1 / rf - s * cin, 0]], complex)
        for run, rhs in ((1, [1, 0, 0, 0]), (2, [0, -1, 0, 0])):
            v = np.linalg.solve(m, np.array(rhs, complex))
            out[f"vx{run}"].append(v[0])
            out[f"ii{run}"].append(v[3])
        zc = 1 / (s * cin)
        true.append(a * zc / (ro + rf + zc))
    return [np.array(out[k]) for k in ("vx1", "ii1", "vx2", "ii2")], np.array(true)


def test_tian_equals_the_true_return_ratio():
    runs, true = _probe_runs(300.0, 2e3, 5e3, 0.5e-12, 2e6)
    t = frequency.tian(*runs)
    assert np.allclose(t, true, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    # T = T0 / ((1 + s/p1)(1 + s/p2)): at crossover the phase is -atan(fc/f1) - atan(fc/f2)
    f1, f2, t0 = 1e6, 200e6, 200.0
    t = t0 / ((1 + 1j * F / f1) * (1 + 1j * F / f2))
    pm, t0_db, fc = frequency.phase_margin(F, t)
    fc_true = next(f for f in np.logspace(6, 9, 300001) if abs(t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))) < 1)
    want = 180 - math.degrees(math.atan(fc_true / f1) + math.atan(fc_true / f2))
    assert pm == pytest.approx(want, abs=0.1)
    assert fc == pytest.approx(fc_true / 1e6, rel=2e-3)
    assert t0_db == pytest.approx(20 * math.log10(abs(t[0])), abs=0.01)   # at the sweep's first point


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(RuntimeError):
        frequency.phase_margin(F, -200.0 / (1 + 1j * F / 1e6))


@pytest.mark.parametrize("t", [np.full(len(F), 0.5 + 0j), np.full(len(F), 5.0 + 0j)])
def test_phase_margin_refuses_loops_without_crossover(t):
    with pytest.raises(RuntimeError):
        frequency.phase_margin(F, t)

"""The `trimmed` bench's own measurements: known answers, both signs, garbled inputs."""

import math

import numpy as np
import pytest

from baltrim import trimmed

F = np.logspace(5, 10, 2001)


def _second_order(f0, q):
    s = 1j * F / f0
    return 5000 / (s ** 2 + s / q + 1)


def test_ac_figures_butterworth():
    zt_db, bw, peak = trimmed.ac_figures(F, _second_order(100e6, 1 / math.sqrt(2)))
    assert zt_db == pytest.approx(20 * math.log10(5000), abs=1e-3)
    assert bw == pytest.approx(100, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=1e-3)


def test_ac_figures_peaking_known_answer():
    q = 1.0
    _, bw, peak = trimmed.ac_figures(F, _second_order(100e6, q))
    assert peak == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.01)
    # a Q = 1 second order has its -3 dB point at 1.272 f0
    assert bw == pytest.approx(127.2, rel=5e-3)


def test_ac_figures_refuses_a_response_that_never_falls():
    with pytest.raises(RuntimeError):
        trimmed.ac_figures(F, np.full(len(F), 5000.0 + 0j))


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
    t = trimmed.tian(*runs)
    assert np.allclose(t, true, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    # T = T0 / ((1 + s/p1)(1 + s/p2)): at crossover the phase is -atan(fc/f1) - atan(fc/f2)
    f1, f2, t0 = 1e6, 200e6, 200.0
    t = t0 / ((1 + 1j * F / f1) * (1 + 1j * F / f2))
    pm, t0_db, fc = trimmed.phase_margin(F, t)
    fc_true = next(f for f in np.logspace(6, 9, 300001) if abs(t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))) < 1)
    want = 180 - math.degrees(math.atan(fc_true / f1) + math.atan(fc_true / f2))
    assert pm == pytest.approx(want, abs=0.1)
    assert fc == pytest.approx(fc_true / 1e6, rel=2e-3)
    assert t0_db == pytest.approx(20 * math.log10(abs(t[0])), abs=0.01)   # at the sweep's first point


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(RuntimeError):
        trimmed.phase_margin(F, -200.0 / (1 + 1j * F / 1e6))


@pytest.mark.parametrize("t", [np.full(len(F), 0.5 + 0j), np.full(len(F), 5.0 + 0j)])
def test_phase_margin_refuses_loops_without_crossover(t):
    with pytest.raises(RuntimeError):
        trimmed.phase_margin(F, t)


def test_header_without_temp():
    text = ".lib a b\n.option seed=3\n.temp 85\n.param vdd=1.08\n"
    out = trimmed.header_without_temp(text)
    assert ".temp" not in out.replace("* .temp", "")
    assert ".param vdd=1.08" in out and ".option seed=3" in out


@pytest.mark.parametrize("text", [".lib a b\n", ".temp 1\n.temp 2\n"])
def test_header_without_exactly_one_temp_fails(text):
    with pytest.raises(ValueError):
        trimmed.header_without_temp(text)


def test_noise_breakdown_orders_devices_and_skips_components():
    log = "\n".join([
        "inoise_total_a = 3e-08",
        "inoise_total_n.xc.x1.xm1.nsg13_lv_nmos = 2e-08",
        "inoise_total_n.xc.x1.xm1.nsg13_lv_nmos_flicker = 1e-08",
        "inoise_total_n.xc.x4.xrf1.nr1 = 1e-08",
        "inoise_total_n.xc.x4.xrf1.nr1_body thermal noise = 3e-05",
    ])
    shares = trimmed.noise_breakdown(log, 3e-8)
    assert [d for d, _ in shares] == ["xc.x1.xm1", "xc.x4.xrf1"]
    assert shares[0][1] == pytest.approx(4 / 9)
    assert shares[1][1] == pytest.approx(1 / 9)


def test_value_must_be_printed_once():
    with pytest.raises(RuntimeError):
        trimmed.value("x = 1\nx = 2\n", "x")
    with pytest.raises(RuntimeError):
        trimmed.value("y = 1\n", "x")
    with pytest.raises(RuntimeError):
        trimmed.value("x = nan\n", "x")
    assert trimmed.value("  x = 2.5\n", "x") == 2.5


def test_model_loop_reads_every_op_value_and_the_capacitors():
    from baltrim import sizing
    names = [name for name, _, _, _ in trimmed.OP_VALUES] + [name for name, _ in trimmed.CAP_VALUES]
    values = {name: (1e-3 if name.startswith("g") else 1e-15) for name in names}
    values.update(cc=0.15e-12, cf=0.30e-12)
    log = "\n".join(f"op_{name} = {number:g}" for name, number in values.items())
    loop = trimmed.model_loop(log, 5000.0)
    assert isinstance(loop, sizing.Loop)
    assert loop.cc == 0.15e-12 and loop.cf == 0.30e-12
    assert loop.cm == pytest.approx(8e-15)
    assert loop.gvrz == pytest.approx(1 / (1 / 2e-3 + 1 / 2e-3) + 1e-3)
    with pytest.raises(RuntimeError):
        trimmed.model_loop(log.replace("op_cgdol6 =", "op_other ="), 5000.0)

"""The `model` bench (baltrim.model): its readers on the files of an analytic loop with known parameters,
and model/baltrim.va itself in ngspice against the closed loop's own equation."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from baltrim import fit, model
from baltrim.frequency import ac_figures
from baltrim.trimmed import run_ngspice, step

FREQ = np.logspace(5, 10, 201)
PART = dict(a0=144.0, fp1=4.2e6, fp2=1.1e9, fz=-5.5e9, cin=0.136e-12, cf=0.307e-12, csh=0.2e-12,
            r0=4190.0, w=(55.0, 102.0, 201.0, 402.0, 800.0))
CODE = 17


def _gain(s, p):
    return p["a0"] * (1 + s / (2 * math.pi * p["fz"])) / ((1 + s / (2 * math.pi * p["fp1"])) *
                                                           (1 + s / (2 * math.pi * p["fp2"])))


def _solve(p, photo, probe_v, probe_i, rf):
    """Node solution of the bench around an amplifier of gain A(s) and 1 mohm output resistance, with
    Rf || Cf from fb to in, a capacitive shunt on fb, Cin plus the 0.5 pF photodiode on in and 100 fF on
    out: (v_in, v_out, v_fb, i_probe), i_probe the current from out into fb through vprobe."""
    rows = []
    for f in FREQ:
        s = 2j * math.pi * f
        a, ynet, yin, ysh = _gain(s, p), 1 / rf + s * p["cf"], s * (p["cin"] + 0.5e-12), s * p["csh"]
        g_out = 1 / 1e-3
        m = np.array([[yin + ynet, 0, -ynet, 0],
                      [a * g_out, g_out + s * 100e-15, 0, 1],
                      [-ynet, 0, ysh + ynet, -1],
                      [0, 1, -1, 0]], dtype=complex)
        rows.append(np.linalg.solve(m, np.array([-photo, probe_i, 0, probe_v], dtype=complex)))
    return np.array(rows).T


def _wrdata(path, vectors):
    columns = []
    for v in vectors:
        columns += [FREQ, v.real, FREQ, v.imag]
    np.savetxt(path, np.column_stack(columns))


def _bench_files(folder, p):
    rf = [fit.trim_law(p["r0"], p["w"], c) for c in range(32)]
    vin, vout, vfb, ip = _solve(p, 1, 0, 0, rf[CODE])
    _wrdata(folder / "closed_0.txt", [vout, vfb, vin, ip])
    vin, vout, vfb, ip = _solve(p, 0, 1, 0, rf[CODE])
    _wrdata(folder / "probe1_0.txt", [vout, ip, vfb, vin])
    vin, vout, vfb, ip = _solve(p, 0, 0, 1, rf[CODE])
    _wrdata(folder / "probe2_0.txt", [vout, ip])
    return "\n".join(f"net_0_{c} = {1 / r!r}\nzt_0_{c} = {r!r}" for c, r in enumerate(rf)) + "\n"


@pytest.mark.parametrize("fz", [-5.5e9, 3e9])
def test_blocks_of_an_analytic_loop_recovered(tmp_path, fz):
    p = dict(PART, fz=fz)
    log = _bench_files(tmp_path, p)
    blocks, details = model.read_blocks(tmp_path, log, 0, 27.0, 1.2, CODE)
    assert blocks.a0 == pytest.approx(p["a0"], rel=1e-3)
    assert blocks.fp1_hz == pytest.approx(p["fp1"], rel=1e-3)
    assert blocks.fp2_hz == pytest.approx(p["fp2"], rel=1e-2)
    assert blocks.fz_hz == pytest.approx(fz, rel=2e-2)
    assert blocks.cf_f == pytest.approx(p["cf"], rel=1e-3)
    assert blocks.cin_f == pytest.approx(p["cin"], rel=1e-2)
    assert blocks.r0_ohm == pytest.approx(p["r0"], rel=1e-9)
    assert blocks.w_ohm == pytest.approx(p["w"], rel=1e-9)
    assert blocks.rf_ohm[CODE] == pytest.approx(p["r0"] + 55.0 + 800.0)
    assert details["rf_network_ohm"] == pytest.approx(blocks.rf_ohm[CODE], rel=1e-6)


def test_read_blocks_refuses_sweeps_that_differ(tmp_path):
    log = _bench_files(tmp_path, PART)
    data = np.loadtxt(tmp_path / "probe2_0.txt")
    data[:, 0] *= 1.01
    np.savetxt(tmp_path / "probe2_0.txt", data)
    with pytest.raises(RuntimeError):
        model.read_blocks(tmp_path, log, 0, 27.0, 1.2, CODE)


def test_read_blocks_refuses_a_missing_code(tmp_path):
    log = _bench_files(tmp_path, PART).replace("net_0_31 =", "net_0_x =")
    with pytest.raises(RuntimeError):
        model.read_blocks(tmp_path, log, 0, 27.0, 1.2, CODE)


def test_read_blocks_refuses_a_garbled_file(tmp_path):
    log = _bench_files(tmp_path, PART)
    (tmp_path / "probe1_0.txt").write_text("1e5 0.5\n")
    with pytest.raises((RuntimeError, ValueError)):
        model.read_blocks(tmp_path, log, 0, 27.0, 1.2, CODE)
    (tmp_path / "probe1_0.txt").unlink()
    with pytest.raises(OSError):
        model.read_blocks(tmp_path, log, 0, 27.0, 1.2, CODE)


def _blocks(**changes):
    p = dict(PART, **changes)
    return model.Blocks(temp_c=27.0, vdd_v=1.2, a0=p["a0"], fp1_hz=p["fp1"], fp2_hz=p["fp2"], fz_hz=p["fz"],
                        cin_f=p["cin"], cf_f=p["cf"], rf_ohm=tuple(fit.trim_law(p["r0"], p["w"], c) for c in range(32)),
                        r0_ohm=p["r0"], w_ohm=p["w"], law_residual_ohm=0.0)


def test_card_names_every_parameter_of_the_model():
    card = _blocks().card()
    assert card == {"a0": 144.0, "fp1": 4.2e6, "fp2": 1.1e9, "fz": -5.5e9, "cin": 0.136e-12, "cf": 0.307e-12,
                    "r0": 4190.0, "w0": 55.0, "w1": 102.0, "w2": 201.0, "w3": 402.0, "w4": 800.0}
    assert _blocks(fz=math.inf).card()["fz"] == 1e30
    source = (model.ROOT / "model" / "baltrim.va").read_text()
    for name in list(card) + ["en", "kf", "tready", "iawake", "iasleep"]:
        assert f"parameter real {name} =" in source


def test_block_steps_step_every_code():
    text = model.block_steps(0, 85.0, 1.08, 17)
    assert all(f'echo "net_0_{c} = $&g"' in text for c in range(32))
    # three sweeps and one reset before the code steps, each at the condition; the codes by alter
    assert text.count("alterparam vdd=1.08") == 4 and text.count("option temp=85.0") == 4
    assert "alter vg4 dc=1.08\nalter vg3 dc=0\nalter vg2 dc=0\nalter vg1 dc=0\nalter vg0 dc=1.08" in text  # code 17
    assert text.count("alter vg0 dc=1.08") == 16 and text.count("alter vg4 dc=0\n") == 16
    for name in ("closed_0.txt", "probe1_0.txt", "probe2_0.txt"):
        assert f"wrdata {name}" in text


def test_missing_osdi_fails_before_any_run(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        model.model_response(_blocks(), 16, 27.0, 1.2, tmp_path, osdi=tmp_path / "none.osdi")
    assert not list(tmp_path.iterdir())


# ---- model/baltrim.va in ngspice ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH: the model can't be compiled")
    path = tmp_path_factory.mktemp("osdi") / "baltrim.osdi"
    done = subprocess.run(["openvaf", str(model.ROOT / "model" / "baltrim.va"), "-o", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def _closed_loop(blocks, code, freq):
    s = 2j * math.pi * np.asarray(freq)
    a = _gain(s, {"a0": blocks.a0, "fp1": blocks.fp1_hz, "fp2": blocks.fp2_hz, "fz": blocks.fz_hz})
    yf = 1 / fit.trim_law(blocks.r0_ohm, blocks.w_ohm, code) + s * blocks.cf_f
    return a / (s * (blocks.cin_f + 0.5e-12) + yf * (1 + a))


@pytest.mark.spice
@pytest.mark.parametrize("code, fz", [(1, -1e9), (16, 1e9), (17, -1.5e9)])
def test_model_closed_loop_equals_its_equation(tmp_path, osdi, code, fz):
    blocks = _blocks(fz=fz)
    result = model.model_response(blocks, code, 27.0, 1.2, tmp_path, osdi=osdi, sweep=True)
    expected = _closed_loop(blocks, code, result["freq"])
    assert result["zt1m_ohm"] == pytest.approx(abs(_closed_loop(blocks, code, [1e6])[0]), rel=1e-4)
    assert np.allclose(result["zt"], expected, rtol=1e-3)
    _, bw, peak = ac_figures(result["freq"], expected)
    assert result["bw_mhz"] == pytest.approx(bw, rel=1e-3)
    assert result["peak_db"] == pytest.approx(peak, abs=1e-3)
    # the zero's other sign is another response: the equation above tells them apart
    _, other, _ = ac_figures(result["freq"], _closed_loop(_blocks(fz=-fz), code, result["freq"]))
    assert abs(other / bw - 1) > 0.05


@pytest.mark.spice
@pytest.mark.parametrize("temp_c", [0.0, 85.0])
def test_model_noise_of_rf_alone_is_its_thermal_noise(tmp_path, osdi, temp_c):
    blocks = _blocks()
    card = dict(blocks.card(), en=0.0, kf=0.0)
    deck = model._model_deck(card, osdi, step(temp_c, 1.2, 16) + model._noise_lines("noise.txt"))
    log = run_ngspice(tmp_path, "noise", deck)
    freq, density, _ = model._read_noise(tmp_path, "noise.txt", log)
    rf = blocks.r0_ohm + blocks.w_ohm[4]
    assert density[0] == pytest.approx(math.sqrt(4 * fit.K_BOLTZMANN * (temp_c + 273.15) / rf), rel=1e-3)


@pytest.mark.spice
def test_model_rests_at_vref_asleep_and_wakes_after_tready(tmp_path, osdi):
    card = dict(_blocks().card(), tready=40e-9, iawake=900e-6, iasleep=10e-9)
    deck = model._model_deck(card, osdi, step(27.0, 1.2, 16) + model._tran_lines(1.2, "wake.txt", ["v(pd)", "v(out)", "v(vref)", "i(vdd)"]))
    run_ngspice(tmp_path, "wake", deck)
    from baltrim import measure
    t, (pd, out, vref, idd) = measure.read_wrdata(tmp_path / "wake.txt", 4)
    asleep = t < model.PD_FALL_S
    assert np.max(np.abs(out[asleep] - vref[asleep])) < 1e-4
    assert -measure.mean_between(t, idd, *model.ASLEEP_S) == pytest.approx(10e-9, rel=1e-3)
    assert -measure.mean_between(t, idd, *model.AWAKE_S) == pytest.approx(900e-6, rel=1e-3)
    t_pd = measure.crossing(t, pd, 0.6, rising=False)
    t_rise = measure.crossing(t, out - vref, 0.05, rising=True, after=t_pd)
    assert 40e-9 < t_rise - t_pd < 50e-9
    assert measure.value_at(t, out - vref, 1.1e-6) == pytest.approx(20e-6 * abs(_closed_loop(_blocks(), 16, [1.0])[0]), rel=1e-3)

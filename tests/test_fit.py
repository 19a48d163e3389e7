"""The model's fits (baltrim.fit): synthetic responses with known answers, both signs of the zero and of the
bandwidth error, and missing or garbled input, which must raise."""

import math

import numpy as np
import pytest

from baltrim import fit

F = np.logspace(5, 9, 161)
W = 2 * math.pi * F


# ---- amplifier gain ---------------------------------------------------------------------------------

def test_one_pole_recovered():
    result = fit.fit_gain(F, fit.gain_model(F, 150.0, 4e6), poles=1)
    assert result["a0"] == pytest.approx(150.0, rel=1e-6)
    assert result["fp1"] == pytest.approx(4e6, rel=1e-6)
    assert result["rms_db"] < 1e-6


@pytest.mark.parametrize("fz", [-3e9, -8e8, 2e9, 5e8])
def test_two_poles_and_a_zero_of_either_sign_recovered(fz):
    result = fit.fit_gain(F, fit.gain_model(F, 144.0, 4.2e6, 1.1e9, fz))
    assert result["a0"] == pytest.approx(144.0, rel=1e-4)
    assert result["fp1"] == pytest.approx(4.2e6, rel=1e-4)
    assert result["fp2"] == pytest.approx(1.1e9, rel=1e-3)
    assert result["fz"] == pytest.approx(fz, rel=1e-3)


def test_one_pole_fit_of_a_two_pole_gain_is_poor():
    gain = fit.gain_model(F, 144.0, 4.2e6, 1.1e9, -5e9)
    assert fit.fit_gain(F, gain, poles=1)["rms_db"] > 0.1
    assert fit.fit_gain(F, gain, poles=2)["rms_db"] < 1e-4


def test_poles_come_back_in_order():
    result = fit.fit_gain(F, fit.gain_model(F, 100.0, 2e8, 3e6, -4e9))
    assert result["fp1"] == pytest.approx(3e6, rel=1e-3)
    assert result["fp2"] == pytest.approx(2e8, rel=1e-3)


GOOD = fit.gain_model(F, 144.0, 4.2e6, 1.1e9, -5e9)


@pytest.mark.parametrize("freq, gain", [
    (None, GOOD), (F, None), ("1e5 1e6", GOOD), (F, "gain"),
    (F[:5], GOOD[:5]),                                  # too short
    (F, np.where(np.arange(len(F)) == 7, np.nan, GOOD)),  # NaN
    (F[::-1], GOOD),                                    # unsorted frequencies
    (np.concatenate([F[:10], F[9:]]), np.concatenate([GOOD[:10], GOOD[9:]])),  # a repeated frequency
    (F, GOOD[:-1]),                                     # unequal lengths
    (F, -GOOD),                                         # negative DC gain: a positive feedback
    (-F, GOOD),
])
def test_garbled_gain_raises(freq, gain):
    with pytest.raises(ValueError):
        fit.fit_gain(freq, gain)


def test_gain_fit_refuses_other_orders():
    with pytest.raises(ValueError):
        fit.fit_gain(F, GOOD, poles=3)


# ---- network and input capacitance ------------------------------------------------------------------

RF, CF, CSH, CIN = 5000.0, 0.31e-12, 0.2e-12, 0.64e-12
YNET = 1 / RF + 1j * W * CF


def _runs():
    """Two excitations of a network Rf || Cf from fb to in, with a capacitive shunt on fb: (v_fb, v_in,
    i_fb), i_fb = (Ynet + Ysh) v_fb - Ynet v_in."""
    runs = []
    for fb, vin in ((1.0 + 0.2j, 0.01 * np.exp(-1j * W / 3e8)), (-0.01 + 0.002j, -0.0101 + 0.0003j)):
        fb, vin = np.full(len(F), fb), np.asarray(vin) * np.ones(len(F))
        runs.append((fb, vin, (YNET + 1j * W * CSH) * fb - YNET * vin))
    return runs


def test_network_admittance_free_of_the_fb_shunt():
    y = fit.network_admittance(_runs())
    assert np.allclose(y, YNET, rtol=1e-9)
    rf, cf = fit.fit_rc(F, y)
    assert rf == pytest.approx(RF, rel=1e-9)
    assert cf == pytest.approx(CF, rel=1e-9)


def test_network_admittance_refuses_runs_that_do_not_separate():
    fb, vin, i = _runs()[0]
    with pytest.raises(ValueError):
        fit.network_admittance([(fb, vin, i), (2 * fb, 2 * vin, 2 * i)])
    with pytest.raises(ValueError):
        fit.network_admittance([(fb, vin, i)])
    with pytest.raises(ValueError):
        fit.network_admittance([(fb, vin, i), (fb[:-1], vin, i)])
    with pytest.raises(ValueError):
        fit.network_admittance([(fb, vin, i), (fb, vin, np.where(F > 1e7, np.nan, i))])


def test_fit_rc_refuses_a_negative_resistance():
    with pytest.raises(ValueError):
        fit.fit_rc(F, -1 / RF + 1j * W * CF)


def test_input_capacitance_from_beta():
    z_in = 1 / (1j * W * CIN)
    beta = z_in / (z_in + 1 / YNET)
    assert fit.input_capacitance(F, beta, RF, CF) == pytest.approx(CIN, rel=1e-9)
    # Cf read twice too large moves Cin by as much again
    assert fit.input_capacitance(F, beta, RF, 2 * CF) > CIN + 0.5 * CF


@pytest.mark.parametrize("rf, cf", [(0.0, CF), (-RF, CF), (RF, -CF), (math.nan, CF)])
def test_input_capacitance_refuses_a_bad_network(rf, cf):
    z_in = 1 / (1j * W * CIN)
    with pytest.raises(ValueError):
        fit.input_capacitance(F, z_in / (z_in + 1 / YNET), rf, cf)


def test_input_capacitance_refuses_garbled_beta():
    with pytest.raises(ValueError):
        fit.input_capacitance(F, np.zeros(len(F)), RF, CF)
    with pytest.raises(ValueError):
        fit.input_capacitance(F[::-1], np.ones(len(F)) * 0.5, RF, CF)
    with pytest.raises(ValueError):
        fit.input_capacitance(F, ["0.5"] * 3, RF, CF)


# ---- trim law ---------------------------------------------------------------------------------------

R0, WEIGHTS = 4190.0, [51.0, 103.0, 205.0, 411.0, 822.0]


def test_trim_law_recovered_from_32_codes():
    rf = [fit.trim_law(R0, WEIGHTS, c) for c in range(32)]
    r0, weights, residual = fit.fit_trim_law(rf)
    assert r0 == pytest.approx(R0, rel=1e-12)
    assert weights == pytest.approx(WEIGHTS, rel=1e-12)
    assert residual < 1e-9


def test_trim_law_bits_in_order():
    assert fit.trim_law(R0, WEIGHTS, 1) == R0 + 51.0
    assert fit.trim_law(R0, WEIGHTS, 16) == R0 + 822.0
    assert fit.trim_law(R0, WEIGHTS, 31) == R0 + sum(WEIGHTS)


def test_trim_law_residual_shows_a_code_off_the_law():
    rf = [fit.trim_law(R0, WEIGHTS, c) for c in range(32)]
    rf[9] += 10.0
    _, _, residual = fit.fit_trim_law(rf)
    assert 5.0 < residual < 10.0


@pytest.mark.parametrize("rf", [None, "4190", [4190.0] * 31, [4190.0] * 33, [4190.0] * 31 + [math.nan],
                                [4190.0] * 31 + ["x"], [4190.0] * 31 + [-1.0]])
def test_garbled_trim_law_raises(rf):
    with pytest.raises(ValueError):
        fit.fit_trim_law(rf)


@pytest.mark.parametrize("code", [-1, 32, 1.5])
def test_trim_law_refuses_codes_off_the_range(code):
    with pytest.raises(ValueError):
        fit.trim_law(R0, WEIGHTS, code)


# ---- noise ------------------------------------------------------------------------------------------

FN = np.logspace(4, 8, 81)


def _density(en, kf, temp_c=27.0):
    w = 2 * math.pi * FN
    thermal = 4 * fit.K_BOLTZMANN * (temp_c + 273.15) / RF
    return np.sqrt(thermal + (en ** 2 + kf / FN) * np.abs(1 / RF + 1j * w * (CF + CIN)) ** 2)


@pytest.mark.parametrize("en, kf", [(6.7e-9, 2.15e-10), (4e-9, 0.0), (9e-9, 1e-12)])
def test_noise_recovered(en, kf):
    got_en, got_kf = fit.fit_noise(FN, _density(en, kf), RF, CF, CIN, 27.0)
    assert got_en == pytest.approx(en, rel=1e-6)
    assert got_kf == pytest.approx(kf, rel=1e-6, abs=1e-20)


def test_noise_fit_takes_the_resistor_at_its_temperature():
    en, _ = fit.fit_noise(FN, _density(2e-9, 0.0, temp_c=85.0), RF, CF, CIN, 85.0)
    assert en == pytest.approx(2e-9, rel=1e-6)
    en_cold, _ = fit.fit_noise(FN, _density(2e-9, 0.0, temp_c=85.0), RF, CF, CIN, 0.0)
    assert en_cold > 2.01e-9


def test_noise_fit_never_returns_a_negative_flicker():
    density = _density(6e-9, 0.0) * np.sqrt(1 - 0.05 * np.exp(-FN / 1e5))
    en, kf = fit.fit_noise(FN, density, RF, CF, CIN, 27.0)
    assert kf == 0.0 and en > 0


@pytest.mark.parametrize("freq, density", [
    (FN, None), (FN, "noise"), (FN[:3], _density(6e-9, 0)[:3]), (FN[::-1], _density(6e-9, 0)),
    (FN, np.where(FN > 1e6, np.nan, _density(6e-9, 0))), (FN, -_density(6e-9, 0)),
    (FN, np.full(len(FN), 1e-13)),                     # below Rf's own thermal noise
])
def test_garbled_noise_raises(freq, density):
    with pytest.raises(ValueError):
        fit.fit_noise(freq, density, RF, CF, CIN, 27.0)


# ---- agreement --------------------------------------------------------------------------------------

def test_bw_error_with_the_model_above_and_below():
    assert fit.bw_error_pct(150.0, 137.6) == pytest.approx(12.4 / 137.6 * 100)
    assert fit.bw_error_pct(120.0, 137.6) == pytest.approx(17.6 / 137.6 * 100)
    assert fit.bw_error_pct(137.6, 150.0) == pytest.approx(12.4 / 150.0 * 100)
    assert fit.bw_error_pct(137.6, 137.6) == 0.0


@pytest.mark.parametrize("model, transistors", [(math.nan, 137.6), (133.0, 0.0), (-133.0, 137.6), ("133", 137.6),
                                                (None, 137.6), (133.0, math.inf), (True, 137.6)])
def test_garbled_bw_error_raises(model, transistors):
    with pytest.raises(ValueError):
        fit.bw_error_pct(model, transistors)


def test_a_second_pole_out_of_reach_is_put_at_the_band_limit():
    result = fit.fit_gain(F, fit.gain_model(F, 124.0, 3.7e6, None, -1.5e9))
    assert result["fp2"] == pytest.approx(fit.FAR * F[-1])
    assert result["fz"] == pytest.approx(-1.5e9, rel=1e-2)
    assert result["fp1"] == pytest.approx(3.7e6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(9, 20), (20, 9)])
def test_trim_law_residual_is_the_worst_code_in_either_order(first, second):
    rf = [fit.trim_law(R0, WEIGHTS, c) for c in range(32)]
    rf[first] += 4.0
    rf[second] -= 12.0
    _, _, residual = fit.fit_trim_law(rf)
    assert 8.0 < residual < 12.0

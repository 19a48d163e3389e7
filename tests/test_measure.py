"""Known answers for the bench measurements, in both orders and signs, and garbled inputs that must fail."""

import math

import numpy as np
import pytest

from baltrim import measure

T = np.linspace(0, 10e-6, 100001)


def _settling(tau, final=1.0, start=1e-6, sign=1):
    y = np.where(T < start, 0.0, final * (1 - sign * np.exp(-(T - start) / tau)) if sign == 1
                 else final * (1 + np.exp(-(T - start) / tau)))
    return y


def test_settle_time_of_an_exponential_is_tau_ln100():
    y = _settling(100e-9)
    got = measure.settle_time(T, y, 1.0, 0.01, start=1e-6)
    assert got == pytest.approx(100e-9 * math.log(100), rel=1e-3)


def test_settle_time_from_above_is_the_same():
    # an overshooting approach, from above: the band is two-sided
    y = np.where(T < 1e-6, 0.0, 1 + np.exp(-(T - 1e-6) / 100e-9))
    got = measure.settle_time(T, y, 1.0, 0.01, start=1e-6)
    assert got == pytest.approx(100e-9 * math.log(100), rel=1e-3)


def test_settle_time_scales_with_tau_not_by_a_factor_of_two():
    a = measure.settle_time(T, _settling(50e-9), 1.0, 0.01, start=1e-6)
    b = measure.settle_time(T, _settling(200e-9), 1.0, 0.01, start=1e-6)
    assert b / a == pytest.approx(4.0, rel=1e-2)


def test_settle_time_counts_a_late_excursion():
    y = _settling(50e-9)
    y = np.where((T > 3e-6) & (T < 3.1e-6), 1.05, y)
    got = measure.settle_time(T, y, 1.0, 0.01, start=1e-6)
    assert got == pytest.approx(2.1e-6, abs=1e-9)


def test_settle_time_is_zero_when_always_inside():
    assert measure.settle_time(T, np.ones_like(T), 1.0, 0.01, start=1e-6) == 0.0


def test_settle_time_refuses_a_waveform_that_never_settles():
    with pytest.raises(ValueError):
        measure.settle_time(T, np.zeros_like(T), 1.0, 0.01, start=1e-6)


@pytest.mark.parametrize("band", [0.0, -0.01, math.nan])
def test_settle_time_refuses_a_bad_band(band):
    with pytest.raises(ValueError):
        measure.settle_time(T, _settling(1e-7), 1.0, band, start=1e-6)


def test_crossing_rising_and_falling_differ():
    y = np.sin(2 * np.pi * 1e6 * T)
    assert measure.crossing(T, y, 0.5, rising=True) == pytest.approx(1 / 12 * 1e-6, rel=1e-3)
    assert measure.crossing(T, y, 0.5, rising=False) == pytest.approx(5 / 12 * 1e-6, rel=1e-3)


def test_crossing_that_never_happens_fails():
    with pytest.raises(ValueError):
        measure.crossing(T, np.zeros_like(T), 0.5, rising=True)


def test_mean_between_known_answer():
    assert measure.mean_between(T, 2 * T / 1e-6, 1e-6, 3e-6) == pytest.approx(4.0, rel=1e-9)


def test_mean_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        measure.mean_between(T, T, 9e-6, 11e-6)


def _bits_wave(bits, lo, hi, bit_s=10e-9, start=0.0):
    t = np.linspace(0, start + (len(bits) + 1) * bit_s, 20001)
    k = np.clip(((t - start) // bit_s).astype(int), 0, len(bits) - 1)
    return t, np.where(np.array(bits)[k] == 1, hi, lo)


def test_eye_known_answer_with_a_slow_one():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, y = _bits_wave(bits, 0.0, 1.0)
    y = y.copy()
    y[(t > 20e-9) & (t < 30e-9)] = 0.8    # the second '1' only reaches 0.8
    got, one, zero = measure.eye(t, y, bits, 5e-9, 10e-9)
    assert one == pytest.approx(0.95)
    assert zero == pytest.approx(0.0)
    assert got == pytest.approx(0.8 / 0.95 * 100)


def test_eye_with_a_high_zero_in_the_other_order():
    bits = [0, 1, 0, 1]
    t, y = _bits_wave(bits, 0.0, 1.0)
    y = y.copy()
    y[(t > 20e-9) & (t < 30e-9)] = 0.3    # the second '0' sits at 0.3
    got, one, zero = measure.eye(t, y, bits, 5e-9, 10e-9)
    assert got == pytest.approx((1.0 - 0.3) / (1.0 - 0.15) * 100)


def test_eye_of_an_inverted_signal_fails():
    bits = [1, 0, 1, 0]
    t, y = _bits_wave(bits, 1.0, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, y, bits, 5e-9, 10e-9)


def test_eye_refuses_a_garbled_pattern():
    t, y = _bits_wave([1, 0], 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.eye(t, y, [1, 2], 5e-9, 10e-9)


@pytest.mark.parametrize("t,y", [([0, 1], [0]), ([0, 0], [1, 1]), ([0, 1], [math.nan, 1]), ([0], [0])])
def test_garbled_waveforms_fail(t, y):
    with pytest.raises(ValueError):
        measure.value_at(t, y, 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    t, (a, b) = measure.read_wrdata(path, 2)
    assert list(t) == [0, 1e-9, 2e-9] and list(a) == [1, 2, 3] and list(b) == [5, 6, 7]


@pytest.mark.parametrize("text", ["0 1 0 5\n1e-9 2 1e-9\n", "0 1 0 5\n1e-9 2 2e-9 6\n", "0 x 0 5\n1 2 1 6\n", ""])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


# ---- excursion: the greatest distance outside the band between two levels ----------------------------

def _bump(height, at=2e-6, width=50e-9):
    """0 V, a triangle of `height` at `at`, then 1 V from 4 us."""
    y = np.where(T >= 4e-6, 1.0, 0.0)
    return y + height * np.maximum(0.0, 1 - np.abs(T - at) / width)


@pytest.mark.parametrize("levels", [(0.0, 1.0), (1.0, 0.0)])
def test_excursion_known_answer_in_both_orders_of_the_levels(levels):
    # a dip of -0.2 V below the lower level, then an overshoot of 0.3 V above the upper one
    y = _bump(-0.2) + _bump(0.3, at=5e-6) - np.where(T >= 4e-6, 1.0, 0.0)
    assert measure.excursion(T, y, *levels, start=1e-6, stop=9e-6) == pytest.approx(0.3, abs=1e-6)
    assert measure.excursion(T, y, *levels, start=1e-6, stop=4.5e-6) == pytest.approx(0.2, abs=1e-6)


def test_excursion_below_the_lower_level_counts_with_its_sign():
    # a swapped sign would read 0 here (the dip is below both levels), a factor of 2 would read 0.5
    y = _bump(-0.25)
    assert measure.excursion(T, y, 0.0, 1.0, start=1e-6, stop=3.9e-6) == pytest.approx(0.25, abs=1e-6)
    assert measure.excursion(T, -y, 0.0, -1.0, start=1e-6, stop=3.9e-6) == pytest.approx(0.25, abs=1e-6)


def test_excursion_inside_the_band_is_zero():
    y = _bump(0.5)     # 0.5 V inside a 0 to 1 V band
    assert measure.excursion(T, y, 1.0, 0.0, start=1e-6, stop=9e-6) == 0.0


def test_excursion_outside_the_window_is_not_counted():
    y = _bump(0.3, at=0.5e-6)
    assert measure.excursion(T, y, 0.0, 1.0, start=1e-6, stop=9e-6) == 0.0


def _garbled(bad, **extra):
    """A bump's arguments for a window measure with one thing wrong: a nan level or value, a window past
    the waveform's end or backwards, or a waveform shorter than its time."""
    y = _bump(0.3)
    args = dict(t=T, y=y, start=1e-6, stop=9e-6, **extra)
    if bad == "nan_level":
        args["level_b"] = float("nan")
    elif bad == "nan_value":
        args["y"] = np.where(T > 5e-6, np.nan, y)
    elif bad == "window":
        args["stop"] = 20e-6
    elif bad == "order":
        args["start"], args["stop"] = 9e-6, 1e-6
    else:
        args["y"] = y[:-1]
    return args


@pytest.mark.parametrize("bad", ["nan_level", "nan_value", "window", "order", "length"])
def test_excursion_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        measure.excursion(**_garbled(bad, level_a=0.0, level_b=1.0))


def test_greatest_known_answer_and_window():
    tri = lambda height, at: height * np.maximum(0.0, 1 - np.abs(T - at) / 50e-9)  # noqa: E731
    y = tri(0.3, 2e-6) + tri(0.2, 6e-6)
    assert measure.greatest(T, y, 1e-6, 9e-6) == pytest.approx(0.3, abs=1e-9)
    assert measure.greatest(T, y, 3e-6, 9e-6) == pytest.approx(0.2, abs=1e-9)
    # a negative waveform's greatest value is negative, not 0
    assert measure.greatest(T, -1.0 - y, 3e-6, 9e-6) == pytest.approx(-1.0, abs=1e-9)
    # the ends are interpolated: a window that starts on a ramp's way down
    assert measure.greatest(T, y, 2.025e-6, 3e-6) == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("bad", ["nan_value", "window", "order", "length"])
def test_greatest_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        measure.greatest(**_garbled(bad))

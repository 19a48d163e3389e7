"""Tests of the production trim (baltrim/trim.py) and its design table (baltrim/trim_table.py).

Known answers come from tests/cases/trim_linear.csv, a table typed in by hand (Zt = 4000 + 62.5 x code,
5000 ohm at code 16), and from the committed table with the arithmetic written out beside each test.
The generator's rerun against the committed table runs ngspice (marked spice; it is in the normal run).
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from baltrim import trim, trim_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LINEAR = CASES / "trim_linear.csv"
TARGET = 10 ** (74 / 20)  # 5011.87 ohm


def lin(code: float) -> float:
    return 4000 + 62.5 * code


# ---- known answers --------------------------------------------------------------------------------------

def test_target_part_keeps_mid_code():
    assert trim.pick_code(TARGET) == 16
    assert trim.pick_code(TARGET, LINEAR) == 16


def test_high_part_by_hand_linear_table():
    # Zt16 = 1.05 x target: needs T(c) = 5000/1.05 = 4761.9, code 12.19. Predicted at code 12:
    # 1.05 x 4750/5000 = 0.9975 of target (-0.022 dB); at 13: 1.0106 (+0.092 dB). So 12.
    assert trim.pick_code(1.05 * TARGET, LINEAR) == 12
    assert trim.needed_code(1.05 * TARGET, trim.load_table(LINEAR)) == pytest.approx(12.19, abs=0.02)


def test_low_part_by_hand_linear_table():
    # Zt16 = target/1.05: needs T(c) = 5250, code 20 exactly.
    assert trim.pick_code(TARGET / 1.05, LINEAR) == 20


def test_high_part_by_hand_committed_table():
    # Zt16 = 1.10 x target: needs T(c) = T(16)/1.1 = 5008.6/1.1 = 4553.3 ohm; the table has 4549.7 at
    # code 7 and 4601.5 at code 8, so 7 (3.6 ohm off against 48.2).
    t = trim.load_table()
    assert t[16] == 5008.6 and t[7] == 4549.7 and t[8] == 4601.5
    assert trim.pick_code(1.10 * TARGET) == 7


def test_errors_of_both_signs_move_the_code_the_right_way():
    codes_high = [trim.pick_code(TARGET * (1 + e)) for e in (0.02, 0.05, 0.10)]
    codes_low = [trim.pick_code(TARGET / (1 + e)) for e in (0.02, 0.05, 0.10)]
    assert all(c < 16 for c in codes_high) and codes_high == sorted(codes_high, reverse=True)
    assert all(c > 16 for c in codes_low) and codes_low == sorted(codes_low)
    assert len(set(codes_high)) == 3 and len(set(codes_low)) == 3


def test_trimmed_prediction_within_half_a_step():
    # over parts from -12 % to +12 %, the predicted Zt at the picked code is within half a step of the target
    t = trim.load_table()
    for k in range(-12, 13):
        zt16 = TARGET * (1 + k / 100)
        c = trim.pick_code(zt16)
        err_db = 20 * math.log10(zt16 * t[c] / t[16] / TARGET)
        half_step_db = 10 * math.log10(t[min(c + 1, 31)] / t[max(c - 1, 0)]) / 2
        assert abs(err_db) <= half_step_db + 1e-9, (k, c, err_db)


def test_only_ratios_of_the_table_count():
    t = trim.load_table(LINEAR)
    assert trim.pick_code(1.05 * TARGET, [2 * v for v in t]) == 12
    assert trim.pick_code(1.05 * TARGET, [v / 3 for v in t]) == 12


def test_target_other_than_74():
    # a target 1 dB lower with a part on 74 dB: needs T(c) = 5000 x 10^(-1/20) = 4456.3, code 7.30 -> 7
    assert trim.pick_code(TARGET, LINEAR, target_db=73.0) == 7


# ---- ends of the range ----------------------------------------------------------------------------------

def test_needed_code_exactly_0_and_31_returned():
    assert trim.pick_code(TARGET * lin(16) / lin(0), LINEAR) == 0
    assert trim.pick_code(TARGET * lin(16) / lin(31), LINEAR) == 31


def test_within_half_a_step_outside_is_returned_at_the_end():
    assert trim.pick_code(TARGET * lin(16) / lin(-0.4), LINEAR) == 0
    assert trim.pick_code(TARGET * lin(16) / lin(31.4), LINEAR) == 31


@pytest.mark.parametrize("needed", [-3, 35, -0.6, 31.6])
def test_untrimmable_parts_are_rejected_not_clamped(needed):
    with pytest.raises(ValueError, match="reject"):
        trim.pick_code(TARGET * lin(16) / lin(needed), LINEAR)


def test_untrimmable_parts_rejected_with_committed_table():
    # a part 30 % high or low lies far outside the +-15 % range
    with pytest.raises(ValueError):
        trim.pick_code(1.30 * TARGET)
    with pytest.raises(ValueError):
        trim.pick_code(TARGET / 1.30)


# ---- garbled input --------------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), "5010", "abc", None, -5010.0, 0.0,
                                 0, True, [5010.0]])
def test_garbled_measurement_raises(bad):
    with pytest.raises(ValueError):
        trim.pick_code(bad)


@pytest.mark.parametrize("bad", [float("nan"), "74", None])
def test_garbled_target_raises(bad):
    with pytest.raises(ValueError):
        trim.pick_code(TARGET, LINEAR, target_db=bad)


@pytest.mark.parametrize("name", ["trim_short.csv", "trim_nonmonotonic.csv", "trim_nan.csv", "trim_order.csv",
                                  "trim_header.csv", "trim_text.csv"])
def test_garbled_table_file_raises(name):
    with pytest.raises(ValueError):
        trim.load_table(CASES / name)
    with pytest.raises(ValueError):
        trim.pick_code(TARGET, CASES / name)


def test_garbled_table_values_raise():
    t = trim.load_table(LINEAR)
    for bad in (t[:31], t + [7000.0], list(reversed(t)), t[:5] + [t[5], t[5]] + t[7:31],
                [-v for v in t], [0.0] + t[1:], t[:10] + [float("inf")] + t[11:], t[:3] + ["4200"] + t[4:],
                b"4000,4062.5"):
        with pytest.raises(ValueError):
            trim.pick_code(TARGET, bad)


def test_missing_table_file_raises():
    with pytest.raises(OSError):
        trim.load_table(CASES / "trim_no_such_file.csv")


# ---- the committed table and its generator -------------------------------------------------------------

def test_committed_table_is_the_design():
    # about 5.01 kohm at code 16; steps of about 48-51 ohm with DNL under 0.25 LSB; range about +-15 %
    t = trim.load_table()
    assert 4950 < t[16] < 5070
    steps = [b - a for a, b in zip(t, t[1:])]
    lsb = (t[31] - t[0]) / 31
    assert 40 < lsb < 60
    assert max(abs(s / lsb - 1) for s in steps) < 0.25
    assert t[0] / t[16] < 0.86 and t[31] / t[16] > 1.14


def test_committed_table_says_it_is_generated():
    head = trim.DEFAULT_TABLE.read_text().splitlines()[0]
    assert head.startswith("#") and "python3 -m baltrim.trim_table" in head


def test_generator_parse_refuses_garbled_output():
    good = "".join(f"zt_{c} = {4000 + 50 * c}\n" for c in range(32)) + "ru = 486\n"
    values, ru = trim_table.parse(good)
    assert values[16] == 4800 and ru == 486
    with pytest.raises(RuntimeError):
        trim_table.parse(good.replace("zt_5 = 4250\n", ""))
    with pytest.raises(RuntimeError):
        trim_table.parse(good.replace("zt_5 = 4250", "zt_5 = -4250"))
    with pytest.raises(RuntimeError):
        trim_table.parse(good + "zt_5 = 4250\n")
    with pytest.raises(RuntimeError):
        trim_table.parse(good.replace("ru = 486\n", ""))
    with pytest.raises(RuntimeError):
        trim_table.parse("")


def test_generator_rounding_is_fixed():
    assert trim_table.round_sig(5008.6123) == "5008.6"
    assert trim_table.round_sig(4187.46) == "4187.5"
    assert trim_table.round_sig(486.0004) == "486.00"
    assert trim_table.bits(16) == [1, 0, 0, 0, 0] and trim_table.bits(5) == [0, 0, 1, 0, 1]


@pytest.mark.spice
def test_generator_rerun_equals_committed_table(tmp_path):
    out = tmp_path / "trim_table.csv"
    proc = subprocess.run([sys.executable, "-m", "baltrim.trim_table", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert out.read_text() == trim.DEFAULT_TABLE.read_text()


# ---- the command line -----------------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "baltrim.trim", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_cli_prints_the_code():
    p = run_cli(f"{TARGET:.3f}")
    assert p.returncode == 0 and p.stdout.strip() == "code = 16"
    p = run_cli(f"{1.05 * TARGET:.3f}", "--table", str(LINEAR))
    assert p.returncode == 0 and p.stdout.strip() == "code = 12"


@pytest.mark.parametrize("arg", ["abc", "nan", "-5000", "0", f"{1.3 * TARGET:.1f}"])
def test_cli_refuses_garbled_or_untrimmable(arg):
    p = run_cli(arg)
    assert p.returncode != 0 and "code =" not in p.stdout

"""The burst's pattern: PRBS7 known answer, and the deck carries exactly the generated source line."""

from pathlib import Path

import pytest

from baltrim import prbs

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_first_bits_and_period():
    bits = prbs.prbs7(254)
    # from the all-ones seed the sequence opens with seven ones and then six zeros
    assert bits[:14] == [1] * 7 + [0] * 6 + [1]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_prbs7_refuses_a_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(8, seed=0)


@pytest.mark.parametrize("name", ["burst.sp"])
def test_burst_deck_holds_the_generated_line(name):
    deck = (ROOT / "benches" / name).read_text().splitlines()
    assert prbs.source_line() in deck


def test_pwl_edges_are_two_ns_and_start_at_200_ns():
    points = prbs.pwl_points()
    assert points[1] == (200e-9, 0.0)
    assert points[2][0] - points[1][0] == pytest.approx(2e-9)
    assert points[2][1] == pytest.approx(20e-6)

"""The wire-capacitance bench's reading of an extracted netlist (baltrim/wirecap.py)."""

from pathlib import Path

import pytest

from baltrim import wirecap

CASE = Path(__file__).resolve().parent / "cases" / "wirecap.spice"


def test_sums_every_capacitor_on_a_net():
    caps = wirecap.net_capacitance(CASE, "baltrim")
    assert caps["ibn"] == pytest.approx(1.75e-15)
    assert caps["in"] == pytest.approx(20.25e-15)
    assert wirecap.figure(caps, "ibn", CASE) == pytest.approx(1.75)


def test_a_missing_net_or_cell_fails():
    caps = wirecap.net_capacitance(CASE, "baltrim")
    with pytest.raises(ValueError):
        wirecap.figure(caps, "hold", CASE)
    with pytest.raises(ValueError):
        wirecap.net_capacitance(CASE, "tia_core")


def test_an_unparsed_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt baltrim a b\nC0 a b 1.5x\n.ends baltrim\n")
    with pytest.raises(ValueError):
        wirecap.net_capacitance(bad, "baltrim")

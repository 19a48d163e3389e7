"""The results table's formatter on small values.csv files with known answers."""

from pathlib import Path

import pytest

from baltrim import table

CASES = Path(__file__).parent / "cases" / "table"


def test_known_table():
    text = table.markdown(table.read(CASES / "values.csv"))
    lines = text.splitlines()
    assert lines[0] == "| Row | Unit | tt | ss_hot | From |"
    assert "| zt | dBOhm | 74.01 | 74.03 | extracted |" in lines
    assert "| zt_mismatch | dBOhm | 73.96 to 74.04 (2 samples) | - | extracted |" in lines
    assert "| ready_margin | % | 12.7 | - | schematic |" in lines


def test_sources_from_the_netlist_names():
    cells = table.sources(CASES / "netlists")
    assert cells == {"bias": "schematic", "tia_core": "extracted"}
    lines = table.markdown(table.read(CASES / "values.csv"), cells).splitlines()
    assert "| zt | dBOhm | 74.01 | 74.03 | extracted |" in lines
    assert "| ready_margin | % | 12.7 | - | bias schematic, tia_core extracted |" in lines
    assert "| latchup_tie | um | 8.35 | - | tia_core extracted |" in lines


@pytest.mark.parametrize("folder", ["badnames", "missing"])
def test_unreadable_netlists_fail(folder):
    assert table.main([str(CASES / "values.csv"), str(CASES / folder)]) == 1


@pytest.mark.parametrize("name", ["garbled.csv", "header.csv", "missing.csv"])
def test_unreadable_input_fails(name):
    assert table.main([str(CASES / name)]) == 1


def test_model_figure_is_marked():
    cells = table.sources(CASES / "netlists")
    lines = table.markdown(table.read(CASES / "values.csv"), cells,
                           {"ready_margin": "model.bw_error_pct", "zt": "trimmed.zt_db"}).splitlines()
    assert "| ready_margin | % | 12.7 | - | model (blocks: bias schematic, tia_core extracted) |" in lines
    assert "| zt | dBOhm | 74.01 | 74.03 | extracted |" in lines

"""layout/wells.py for a cell other than tia_core: a flat cell's wells under their own names, and the
files named after the cell (the bias's bias.wells and bias_wells.sp); tia_core's names stay as they were."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import wells  # noqa: E402

MARKS = db.LayerInfo("well_net")


def flat_cell(boxes):
    """A layout with one cell 'bias' holding NWell boxes (x1, y1, x2, y2 in um, net text at the centre)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias")
    nwell, marks = layout.layer(31, 0), layout.layer(MARKS)
    for net, (x1, y1, x2, y2) in boxes:
        cell.shapes(nwell).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(marks).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    return layout, cell, nwell, marks


def test_file_names():
    assert wells.files() == ("tia_core.wells", "tia_core_wells.sp", "tia_core_wells")
    assert wells.files("bias") == ("bias.wells", "bias_wells.sp", "bias_wells")


def test_flat_cell_wells_under_their_own_names(tmp_path):
    layout, cell, nwell, marks = flat_cell([("s2", (0, 0, 4, 2)), ("vdd", (6, 0, 10, 2)), ("sd", (12, 0, 15, 2)),
                                            ("sd", (14, 1, 16, 3))])
    rows = wells.drawn_wells(layout, cell, nwell, marks, cell="bias")
    assert [(r[0], r[1]) for r in rows] == [("s2", "s2"), ("sd", "sd")]
    assert rows[0][2] == pytest.approx(8.0) and rows[0][3] == pytest.approx(12.0)
    assert rows[1][2] == pytest.approx(6.0 + 4.0 - 1.0)     # the two sd boxes merged
    gds = tmp_path / "bias.gds"
    wells.write(rows, str(tmp_path), str(gds), cell="bias")
    table = (tmp_path / "bias.wells").read_text().splitlines()
    assert table[0].startswith("# bias's n-wells not on vdd")
    assert table[2:] == ["s2 s2 8.0000 12.0000", "sd sd 9.0000 14.0000"]
    netlist = (tmp_path / "bias_wells.sp").read_text().splitlines()
    assert ".subckt bias_wells sub s2 sd" in netlist and ".ends bias_wells" in netlist
    assert "xw1 s2 sub ddnwpsub ab=8.0000e-12 pb=12.0000e-6" in netlist
    assert not (tmp_path / "tia_core.wells").exists()


def test_a_cell_with_no_well_off_vdd_fails():
    layout, cell, nwell, marks = flat_cell([("vdd", (0, 0, 4, 2))])
    with pytest.raises(ValueError, match="bias"):
        wells.drawn_wells(layout, cell, nwell, marks, cell="bias")


def test_a_well_joining_two_nets_fails():
    layout, cell, nwell, marks = flat_cell([("s2", (0, 0, 4, 2)), ("sd", (3, 0, 8, 2))])
    with pytest.raises(ValueError, match="joins"):
        wells.drawn_wells(layout, cell, nwell, marks, cell="bias")


def test_a_well_of_an_unknown_region_fails():
    layout, cell, nwell, marks = flat_cell([("s2", (0, 0, 4, 2))])
    child = layout.create_cell("stage9")
    child.shapes(nwell).insert(db.DBox(10, 0, 12, 2))
    child.shapes(marks).insert(db.DText("n9", db.DTrans(11, 1)))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    with pytest.raises(ValueError, match="stage9"):
        wells.drawn_wells(layout, cell, nwell, marks, cell="bias")

"""Known answers for layout/rules.py on small drawn layouts, and inputs that must fail."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
UNBOUNDED = 1.0e6

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# N+ box and substrate tie far from the metals: Activ present, nothing else measured
BASE = [("Activ", -60, -60, -59, -59), ("Activ", -58, -60, -57, -59), ("pSD", -58.1, -60.1, -56.9, -58.9)]


@pytest.fixture(scope="module", autouse=True)
def interpreter():
    done = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db: {done.stderr.strip()}")


def draw(path, boxes, top="tia_core"):
    """A GDS of boxes (layer, x1, y1, x2, y2 in um), flat but for one child cell holding the first box."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    child = layout.create_cell("child")
    for k, (name, x1, y1, x2, y2) in enumerate(boxes):
        target = child if k == 0 else cell
        target.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def figures(*args):
    done = run(*args)
    assert done.returncode == 0, done.stderr
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M))
    return {name: float(value) for name, value in values.items()}, done.stdout


def tie_distance(tmp_path, boxes):
    values, _ = figures(draw(tmp_path / "tie.gds", boxes))
    return values["tie_distance_um"]


def margin(tmp_path, boxes):
    values, text = figures(draw(tmp_path / "wide.gds", BASE + boxes))
    return values["wide_space_margin_um"], text


# LU.b

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]


def test_tie_distance_of_a_corner_12_um_away(tmp_path):
    # far corner (10.6, 8.2) from the tie corner (1, 1): 9.6 and 7.2, a 3-4-5 triangle
    got = tie_distance(tmp_path, TIE + [("Activ", 3, 3, 10.6, 8.2)])
    assert got == pytest.approx(12.0, abs=0.01)


def test_tie_distance_of_a_box_25_um_away(tmp_path):
    got = tie_distance(tmp_path, TIE + [("Activ", 20, 0, 26, 1)])
    assert got == pytest.approx(25.0, abs=0.01)


def test_the_nearer_tie_counts(tmp_path):
    second = [("Activ", 30, 0, 31, 1), ("pSD", 29.9, -0.1, 31.1, 1.1)]
    got = tie_distance(tmp_path, TIE + second + [("Activ", 20, 0, 26, 1)])
    assert got == pytest.approx(10.0, abs=0.01)


def test_the_farthest_point_may_lie_inside_the_area(tmp_path):
    # a 30 um square ringed by ties 0.5 um off: its centre is 15.5 um from all four
    ring = [("Activ", -1.5, -1.5, -0.5, 31.5), ("Activ", 30.5, -1.5, 31.5, 31.5),
            ("Activ", -0.5, -1.5, 30.5, -0.5), ("Activ", -0.5, 30.5, 30.5, 31.5),
            ("pSD", -1.6, -1.6, 31.6, -0.4), ("pSD", -1.6, 30.4, 31.6, 31.6),
            ("pSD", -1.6, -1.6, -0.4, 31.6), ("pSD", 30.4, -1.6, 31.6, 31.6)]
    got = tie_distance(tmp_path, ring + [("Activ", 0, 0, 30, 30)])
    assert got == pytest.approx(15.5, abs=0.01)


def test_n_plus_inside_an_nwell_does_not_count(tmp_path):
    well = [("Activ", 40, 0, 42, 1), ("NWell", 39, -1, 43, 2)]
    got = tie_distance(tmp_path, TIE + [("Activ", 3, 3, 10.6, 8.2)] + well)
    assert got == pytest.approx(12.0, abs=0.01)


def test_p_plus_inside_an_nwell_is_no_tie(tmp_path):
    well = [("Activ", 10, 0, 11, 1), ("pSD", 9.9, -0.1, 11.1, 1.1), ("NWell", 9, -1, 12, 2)]
    got = tie_distance(tmp_path, [("Activ", 0, 0, 1, 1)] + well)
    assert got == UNBOUNDED


def test_no_n_plus_outside_an_nwell_is_zero(tmp_path):
    assert tie_distance(tmp_path, TIE) == 0.0


def test_kit_nmos_and_ptap1(tmp_path):
    # the kit's PCells: nmos draws Activ without an implant, ptap1 Activ inside pSD
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), kit
    out = tmp_path / "kit.gds"
    script = tmp_path / "kit.py"
    script.write_text(
        "import klayout.db as db\n"
        "layout = db.Layout()\n"
        "layout.dbu = 0.001\n"
        "top = layout.create_cell('tia_core')\n"
        "for name, x in (('nmos', 0.0), ('ptap1', 12.0)):\n"
        "    variant = layout.create_cell(name, 'SG13_dev', {})\n"
        "    assert variant is not None, name\n"
        "    top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, 0.0)))\n"
        f"layout.write({str(out)!r})\n")
    # a temporary folder of its own: the kit's PCell library writes fixed names there
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          env=dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(scratch)), timeout=120)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    values, _ = figures(out)
    # the nmos Activ's left edge (x 0, y 0 to 0.3) to the ptap1 Activ's left edge (x 12, y 0 to 0.78)
    assert values["tie_distance_um"] == pytest.approx(12.0, abs=0.01)


# Wide-line spacing

def pair(layer, wide, narrow, space, run, side="left", length=None, vertical=False):
    """A wide line and a narrow one beside it at `space`, overlapping by `run` along their length;
    the wide line on the left (or below) or on the right."""
    length = length or run + 4
    lines = [(0.0, wide, 0.0, length), (wide + space, wide + space + narrow, 2.0, 2.0 + run)]
    if side == "right":
        lines = [(-x2, -x1, y1, y2) for x1, x2, y1, y2 in lines]
    if vertical:
        return [(layer, y1, x1, y2, x2) for x1, x2, y1, y2 in lines]
    return [(layer, x1, y1, x2, y2) for x1, x2, y1, y2 in lines]


CASES = [
    # layer, wide, narrow, space, run, margin (None: no pair where the rule applies)
    ("Metal1", 0.50, 0.20, 0.20, 5.0, -0.02),      # M1.e 0.22
    ("Metal1", 0.50, 0.20, 0.25, 5.0, 0.03),
    ("Metal1", 0.31, 0.16, 0.18, 5.0, -0.04),
    ("Metal1", 0.30, 0.16, 0.18, 5.0, None),      # not wider than 0.3
    ("Metal1", 0.46, 0.46, 0.34, 2.9, 0.12),       # both wide
    ("Metal1", 12.0, 0.20, 0.50, 15.0, -0.10),     # M1.f 0.6
    ("Metal1", 12.0, 0.20, 0.50, 9.0, 0.28),       # run not above 10: M1.e
    ("Metal1", 9.0, 0.20, 0.50, 15.0, 0.28),       # not wider than 10: M1.e
    ("Metal2", 0.40, 0.20, 0.22, 5.0, -0.02),      # Mn.e 0.24
    ("Metal2", 0.40, 0.20, 0.30, 5.0, 0.06),
    ("Metal2", 0.39, 0.20, 0.21, 5.0, None),      # not wider than 0.39
    ("Metal2", 0.40, 0.93, 0.30, 1.5, 0.06),       # both wide
    ("Metal2", 12.0, 0.20, 0.70, 12.0, 0.10),      # Mn.f 0.6
    ("Metal2", 12.0, 12.0, 0.70, 12.0, 0.10),      # both wide
    ("Metal2", 0.40, 0.20, 3.00, 5.0, 2.76),       # beyond the first search
    ("Metal5", 0.50, 0.20, 0.23, 5.0, -0.01),
    ("TopMetal2", 6.0, 2.0, 4.0, 55.0, -1.0),      # TM2.bR 5
    ("TopMetal2", 6.0, 2.0, 6.0, 55.0, 1.0),
    ("TopMetal2", 6.0, 2.0, 4.0, 45.0, None),      # run not above 50
    ("TopMetal2", 5.0, 2.0, 4.0, 55.0, None),      # not wider than 5
    ("TopMetal1", 6.0, 2.0, 1.0, 55.0, None),      # no wide-line rule
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer,wide,narrow,space,run,expected", CASES)
def test_space_beside_a_wide_line(tmp_path, layer, wide, narrow, space, run, expected, side):
    got, text = margin(tmp_path, pair(layer, wide, narrow, space, run, side))
    if expected is None:
        assert got == UNBOUNDED
    else:
        assert got == pytest.approx(expected, abs=1e-6)
        assert f" on {layer} " in text


def test_vertical_lines(tmp_path):
    got, _ = margin(tmp_path, pair("Metal1", 0.5, 0.2, 0.2, 5.0, vertical=True))
    assert got == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("run,expected", [(0.9, None), (1.0, None), (1.1, -0.02)])
def test_a_short_run_does_not_count(tmp_path, run, expected):
    got, _ = margin(tmp_path, pair("Metal1", 0.5, 0.2, 0.2, run, length=10.0))
    assert got == (UNBOUNDED if expected is None else pytest.approx(expected, abs=1e-6))


def test_worst_layer_wins(tmp_path):
    boxes = pair("Metal1", 0.5, 0.2, 0.25, 5.0) + pair("Metal2", 0.4, 0.2, 0.22, 5.0, side="right")
    got, text = margin(tmp_path, boxes)
    assert got == pytest.approx(-0.02, abs=1e-6)
    assert "Mn.e on Metal2" in text


def test_no_wide_line_is_unbounded(tmp_path):
    got, text = margin(tmp_path, [("Metal1", 0, 0, 0.2, 5)])
    assert got == UNBOUNDED
    assert "no wide line" in text


# Inputs that must fail

def refused(*args):
    done = run(*args)
    assert done.returncode != 0
    assert "rules:" in done.stderr, done.stderr


def test_missing_gds(tmp_path):
    refused(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 7 + os.urandom(512))
    refused(path)


def test_missing_top_cell(tmp_path):
    refused(draw(tmp_path / "other.gds", TIE, top="other"))


def test_no_activ(tmp_path):
    refused(draw(tmp_path / "metal.gds", [("Metal1", 0, 0, 1, 1)]))


# The sign-off tool's netlist of the run

def with_netlist(tmp_path, text, gds):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return subprocess.run([PYTHON, str(SCRIPT), str(gds)], capture_output=True, text=True, cwd=ROOT,
                          timeout=120, env={**os.environ, "SIGNOFF_NETLIST": str(netlist)})


def test_an_extracted_netlist_is_accepted(tmp_path):
    gds = draw(tmp_path / "tie.gds", TIE)
    done = with_netlist(tmp_path, "* tia_core, extracted by Magic\n.subckt tia_core vdd vss\n.ends\n", gds)
    assert done.returncode == 0, done.stderr
    assert "tie_distance_um = " in done.stdout


@pytest.mark.parametrize("text", [".subckt tia_core vdd vss\nx1 vdd vss stage1\n.ends\n",
                                  "* other, extracted by Magic\n.subckt other vdd vss\n.ends\n"])
def test_a_schematic_or_another_cell_is_refused(tmp_path, text):
    done = with_netlist(tmp_path, text, draw(tmp_path / "tie.gds", TIE))
    assert done.returncode != 0 and "rules:" in done.stderr

"""baltrim/wells.py: the wells table read strictly, and the diodes put inside baltrim before its .ends."""

import pytest

from baltrim import wells

TABLE = """# generated
# net (extracted)  net (schematic)  area_um2  perimeter_um
out out 171.3906 55.7000
xc_n1 xc.n1 98.0745 41.0800
xc_x4_c0 xc.x4.c0 96.4818 39.3800
"""
EXTRACTED = """* cells
.subckt other vdd vss
r1 vdd vss 1k
.ends other
* baltrim, extracted by Magic
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
X0 xc_n1 xc_holdb xc_x4_c0 vdd sg13_lv_pmos w=1u l=0.13u
X1 out xc_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends baltrim
"""
SCHEMATIC = """.subckt stage2 vdd vss n1 out
.ends stage2
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
xb vdd vss pd ibn hold run bias
xc vdd vss in vref out out ibn hold run g4 g3 g2 g1 g0 tia_core
.ends baltrim
"""


def table(tmp_path, text=TABLE):
    path = tmp_path / "baltrim.wells"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    rows = wells.read(table(tmp_path))
    assert rows[0] == ("out", "out", 171.3906, 55.7)
    assert [r[1] for r in rows] == ["out", "xc.n1", "xc.x4.c0"]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "fb fb 171.39\n", "fb fb abc 55.7\n",
                                  "fb fb -1 55.7\n", "fb fb 171.39 55.7 9\n"])
def test_empty_or_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        wells.read(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        wells.read(tmp_path / "none.wells")


def test_diodes_inside_the_extracted_core(tmp_path):
    out = wells.with_wells(EXTRACTED, wells.read(table(tmp_path))).splitlines()
    end = out.index(".ends baltrim")
    diodes = [line for line in out if "ddnwpsub" in line]
    assert diodes == ["xdw1 out vss ddnwpsub ab=171.3906e-12 pb=55.7000e-6",
                      "xdw2 xc_n1 vss ddnwpsub ab=98.0745e-12 pb=41.0800e-6",
                      "xdw3 xc_x4_c0 vss ddnwpsub ab=96.4818e-12 pb=39.3800e-6"]
    assert all(out.index(d) < end and out.index(d) > out.index(".ends other") for d in diodes)


def test_diodes_on_the_schematic_take_its_names(tmp_path):
    out = wells.with_wells(SCHEMATIC, wells.read(table(tmp_path)))
    assert "xdw3 xc.x4.c0 vss ddnwpsub" in out and "x4_c0" not in out


def test_a_well_on_no_net_of_the_core_fails(tmp_path):
    with pytest.raises(ValueError):
        wells.with_wells(EXTRACTED, wells.read(table(tmp_path, TABLE + "xc_x3_n1r xc.x3.n1r 6.7 11.5\n")))
    with pytest.raises(ValueError):
        wells.with_wells(EXTRACTED.replace("baltrim", "another"), wells.read(table(tmp_path)))

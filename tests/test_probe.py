"""baltrim/probe.py: the macro's loop opened at the feedback network for the probe."""

import pytest

from baltrim import probe

EXTRACTED = """* baltrim, extracted by Magic
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
X1 vdd xc_n1 out xc_n1 sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X2 out ibn xc_x2_s7 vss sg13_lv_nmos w=2u l=1u
X3 xc_x4_c0 xc_x4_gg0 out out sg13_lv_pmos w=4u l=0.13u
X4 xc_x4_c0 out vss rppd l=3.49u w=2u b=0
X5 out in cap_cmim w=10u l=10u
X6 out xc_x2_x cap_cmim w=20u l=20u
X7 out hold vref vss sg13_lv_nmos w=1u l=0.13u
C1 out vss 5f
Cw2 out in 1f
Cw3 xc_x4_c0 out 0.2f
Cw4 out xc_n1 0.3f
xdw1 out vss ddnwpsub ab=171.3906e-12 pb=55.7000e-6
.ends baltrim
"""
SCHEMATIC = """.subckt stage2 vdd vss n1 out
.ends stage2
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
xb vdd vss pd ibn hold run bias
xc vdd vss in vref out out ibn hold run g4 g3 g2 g1 g0 tia_core
xdw1 out vss ddnwpsub ab=171.3906e-12 pb=55.7000e-6
.ends baltrim
"""


def cell(text):
    lines = probe.with_probe(text).splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt baltrim_probe"))
    return lines[start], lines[start + 1:lines.index(".ends baltrim_probe")]


def test_the_feedback_networks_devices_move_to_fb_on_the_extraction():
    head, body = cell(EXTRACTED)
    assert head == ".subckt baltrim_probe vdd vss in vref out pd g4 g3 g2 g1 g0 fb"
    on = {line.split()[0]: line.split() for line in body}
    assert on["X3"][1:5] == ["xc_x4_c0", "xc_x4_gg0", "fb", "fb"]     # a trim switch and its well
    assert on["X4"][1:4] == ["xc_x4_c0", "fb", "vss"]                 # an Rf unit at the fb end
    assert on["X5"][1:3] == ["fb", "in"]                              # Cf
    assert on["xdw1"][1] == "fb"                                      # the LSB switch's well
    assert on["Cw2"][1:3] == ["fb", "in"]                             # the feedback wire's coupling to in
    assert on["Cw3"][1:3] == ["xc_x4_c0", "fb"]                       # and to the network's own nets
    # M6, M7, Cc, the output hold and Magic's other capacitance on out stay on out
    for name in ("X1", "X2", "X6", "X7", "C1", "Cw4"):
        assert "fb" not in on[name] and "out" in on[name]
    # the macro itself is left as it was
    assert EXTRACTED.strip() in probe.with_probe(EXTRACTED)


def test_the_schematic_opens_tia_cores_fb():
    _, body = cell(SCHEMATIC)
    assert "xc vdd vss in vref out fb ibn hold run g4 g3 g2 g1 g0 tia_core" in body
    assert "xdw1 fb vss ddnwpsub ab=171.3906e-12 pb=55.7000e-6" in body


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("baltrim", "other"),                                  # no macro
    EXTRACTED.replace("X4 xc_x4_c0 out", "X4 xc_x4_c0 xc_x4_c1"),           # no Rf unit on out
    EXTRACTED.replace("X5 out in", "X5 vref in"),                           # no Cf on out
    SCHEMATIC.replace("out out ibn", "out fb ibn"),                         # tia_core's fb not on out
    EXTRACTED.replace("vdd vss in vref out pd", "vdd vss in vref out fb pd"),   # a port fb already
])
def test_a_macro_whose_feedback_network_is_not_found_fails(text):
    with pytest.raises(ValueError):
        probe.with_probe(text)

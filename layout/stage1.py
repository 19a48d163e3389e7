"""stage1: the input pair (ABBA over BAAB), its PMOS mirror, the tail, its footer and the input hold."""
# Layers: Metal1 device straps and gate bars, Metal2 horizontal tracks, Metal3 vertical tracks.
#
# Floorplan (west to east): input hold (Mhp in its own inp well, Mhn) over the footer M5f; the pair
# between two ptap columns over the tail M5; the mirror in its vdd well. A ptap ring runs along the south,
# west and north sides. inn leaves on the west side (feedback network), n1 on the east (stage2); the
# gates' nets (hold, holdb, run) and inp leave on the north side.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METALS, Drawing, read_subcircuit, snap, spans, trial  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "stage1.sp")
CELL = "stage1"

WIRE = 0.20         # Metal2 and Metal3 tracks (Mn.a)
PAD = 0.29          # via landing, 0.05 around a 0.19 via
CONT = 0.16
POLY_ENC = 0.07     # Cnt.c
BAR = (0.20, 0.36)  # gate contact row beyond the Activ edge
DUMMY_GAP = 0.50    # dummy to device: Act.b is 0.21, the wider gap takes 1 fF off n1 and n1m
WELL_ENC = 0.40     # NWell beyond P+ Activ (NW.c 0.31)
WELL_GAP = 0.40     # NWell to Activ outside it (NW.d 0.31, NW.f 0.24)
TAP = 0.60          # ptap row and column width
TAP_GAP = 0.40      # between ptap instances (pSD.b), joined on Metal1
ROW_GAP = 0.82      # pair rows: the inn contact rows of both face each other here
PITCH = 0.60        # Metal2 tracks over a device row
MIN_LENGTH = 0.80   # a track's shortest run (Mn.d, 0.144 um2)
X_RUN, X_HOLDB = 0.45, 1.05   # Metal3 lines of run and holdb up to the north edge, from the west edge


# ---- Sizes from the schematic ----------------------------------------------------------------------

def sizes(path=None, subckt=CELL):
    """{instance: (model, w, l, ng)} of the subcircuit's x lines, in um."""
    _, instances = read_subcircuit(path or SCHEMATIC, subckt)
    return {x.name: (x.model, x.w, x.l, x.ng) for x in instances}


# ---- Devices -------------------------------------------------------------------------------------

class Device:
    """A placed MOS PCell: its Activ box, Metal1 strips and poly fingers (x spans, left to right)."""

    def __init__(self, x, y, width, height, strips, gates):
        self.x1, self.y1, self.x2, self.y2 = x, y, x + width, y + height
        self.strips = strips
        self.gates = gates

    def strip(self, j):
        return (self.strips[j][0] + self.strips[j][1]) / 2

    def gate(self, i):
        return (self.gates[i][0] + self.gates[i][1]) / 2


def mos(d, cell, kind, w, l, ng, x, y):
    """A sg13_lv MOS PCell with its Activ's lower left at (x, y), gates not contacted."""
    x, y = snap(x), snap(y)
    variant = d.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    d.place(cell, variant, x, y)
    activ = db.Region(variant.begin_shapes_rec(d.index["Activ"])).bbox().to_dtype(d.layout.dbu)
    strips = [(x + a, x + b) for a, b in spans(d.layout, variant, d.index["Metal1"])]
    gates = [(x + a, x + b) for a, b in spans(d.layout, variant, d.index["GatPoly"])]
    return Device(x + activ.left, y + activ.bottom, activ.width(), activ.height(), strips, gates)


def contact_gates(d, cell, dev, fingers, side):
    """Poly pads and contacts on the given fingers beyond one Activ edge, poly straps between
    neighbouring ones, and one Metal1 bar over all; returns the bar (x1, y1, x2, y2)."""
    edge, sign = (dev.y2, 1) if side == "top" else (dev.y1, -1)
    c1, c2 = sorted((edge + sign * BAR[0], edge + sign * BAR[1]))
    for i in fingers:
        g1, g2 = dev.gates[i]
        cx, half = dev.gate(i), max((g2 - g1) / 2, CONT / 2 + POLY_ENC)
        d.box(cell, "GatPoly", cx - half, c1 - POLY_ENC, cx + half, c2 + POLY_ENC)
        d.box(cell, "Cont", cx - CONT / 2, c1, cx + CONT / 2, c2)
        if i + 1 in fingers:
            d.box(cell, "GatPoly", cx, c1 - POLY_ENC, dev.gate(i + 1), c2 + POLY_ENC)
    x1 = dev.gate(min(fingers)) - CONT / 2 - 0.05
    x2 = dev.gate(max(fingers)) + CONT / 2 + 0.05
    d.box(cell, "Metal1", x1, c1, x2, c2)
    return (x1, c1, x2, c2)


# ---- Wiring primitives -----------------------------------------------------------------------------

def bar_via(d, cell, bar, x, side, stack=1):
    """A via on a gate bar at x, its Metal1 landing grown away from the Activ; returns its centre y."""
    x1, y1, x2, y2 = bar
    # landing grown away from the Activ, long enough for M1.d on a one-finger bar
    y = y1 + PAD / 2 if side == "top" else y2 - PAD / 2
    reach = y1 + 0.36 if side == "top" else y2 - 0.36
    d.box(cell, "Metal1", x - PAD / 2, min(y1, reach), x + PAD / 2, max(y2, reach))
    for lower in range(1, stack + 1):
        d.via(cell, METALS[lower - 1], x, y)
    if stack > 1:
        horizontal(d, cell, "Metal2", y, x, x)
    return y


def horizontal(d, cell, layer, y, x1, x2, width=WIRE):
    """A track ending over a via landing at each end, at least MIN_LENGTH long (Mn.d)."""
    grow = max(0.0, MIN_LENGTH - (abs(x2 - x1) + PAD)) / 2
    d.line(cell, layer, (x1, y), (x2, y), width, extend=PAD / 2 + grow)


def vertical(d, cell, layer, x, y1, y2, width=WIRE):
    d.line(cell, layer, (x, y1), (x, y2), width, extend=PAD / 2)


# ---- The cell --------------------------------------------------------------------------------------

def draw(d: Drawing):
    size = sizes()
    _, w_pair, l_pair, ng_pair = size["xm1"]
    assert size["xm2"][1:] == (w_pair, l_pair, ng_pair), "the pair's halves differ"
    _, w_mirror, l_mirror, ng_mirror = size["xm3"]
    assert size["xm4"][1:] == (w_mirror, l_mirror, ng_mirror), "the mirror's halves differ"
    _, w_tail, l_tail, ng_tail = size["xm5"]
    _, w_footer, l_footer, ng_footer = size["xm5f"]
    _, w_hold_n, l_hold_n, ng_hold_n = size["xmhn"]
    _, w_hold_p, l_hold_p, ng_hold_p = size["xmhp"]
    cell = d.cell(CELL)
    box = lambda layer, *r: d.box(cell, layer, *r)  # noqa: E731

    # heights: the hold sits on the pair's centre line, over the footer
    finger_pair, finger_mirror = w_pair / ng_pair, w_mirror / ng_mirror
    finger_tail, finger_footer = w_tail / ng_tail, w_footer / ng_footer
    finger_hold_n, finger_hold_p = w_hold_n / ng_hold_n, w_hold_p / ng_hold_p
    y_bottom = TAP + 0.9                            # M5 and M5f Activ bottom
    gap_low = y_bottom + finger_footer + 0.43 + 0.31 + 0.5 + max(finger_hold_p, finger_hold_n) / 2
    y_row2 = snap(max(y_bottom + finger_tail + 1.0, gap_low - finger_pair - ROW_GAP / 2))  # pair, lower row
    y_row1 = y_row2 + finger_pair + ROW_GAP         # pair, upper row
    y_gap = y_row2 + finger_pair + ROW_GAP / 2      # centre line between the rows: inn
    y_north = y_row1 + finger_pair + 0.68           # north ptap row

    # pair: ABBA over BAAB, A = M1 (inn, drain n1m), B = M2 (inp, drain n1), one finger a unit
    upper = ["A" if i % 4 in (0, 3) else "B" for i in range(ng_pair)]
    lower = ["B" if u == "A" else "A" for u in upper]

    # west: ptap column, input hold, footer
    x_hold_well = TAP + WELL_GAP
    x_hold_p = x_hold_well + WELL_ENC
    x_footer = TAP + 0.4
    hold_p = mos(d, cell, "pmos", w_hold_p, l_hold_p, ng_hold_p, x_hold_p, y_gap - finger_hold_p / 2)
    footer = mos(d, cell, "nmos", w_footer, l_footer, ng_footer, x_footer, y_bottom)
    x_hold_well_east = hold_p.x2 + WELL_ENC
    x_hold_n = x_hold_well_east + WELL_GAP + 0.1
    hold_n = mos(d, cell, "nmos", w_hold_n, l_hold_n, ng_hold_n, x_hold_n, y_gap - finger_hold_n / 2)
    if footer.y2 + 0.43 + 0.31 > hold_p.y1 - 0.5:
        raise ValueError("footer M5f reaches the input hold's well: move one of them")

    # pair between two ptap columns, a dummy finger at each row end
    x_col_west = hold_n.x2 + 0.5
    x_dummy = x_col_west + TAP + 0.4
    dummy_nw1 = mos(d, cell, "nmos", finger_pair, l_pair, 1, x_dummy, y_row1)
    dummy_nw2 = mos(d, cell, "nmos", finger_pair, l_pair, 1, x_dummy, y_row2)
    x_pair = dummy_nw1.x2 + DUMMY_GAP
    row1 = mos(d, cell, "nmos", finger_pair * ng_pair, l_pair, ng_pair, x_pair, y_row1)
    row2 = mos(d, cell, "nmos", finger_pair * ng_pair, l_pair, ng_pair, x_pair, y_row2)
    dummy_ne1 = mos(d, cell, "nmos", finger_pair, l_pair, 1, row1.x2 + DUMMY_GAP, y_row1)
    dummy_ne2 = mos(d, cell, "nmos", finger_pair, l_pair, 1, row1.x2 + DUMMY_GAP, y_row2)
    x_col_east = dummy_ne1.x2 + 0.4

    # tail under the pair, east of the footer
    tail = mos(d, cell, "nmos", w_tail, l_tail, ng_tail, footer.x2 + 0.5, y_bottom)

    # mirror: BAAB (A = M3, the diode, drain n1m in the middle; B = M4, drain n1), dummies at the ends
    x_well = x_col_east + TAP + WELL_GAP
    ng_both = ng_mirror * 2
    y_mirror = y_gap - finger_mirror / 2
    dummy_pw = mos(d, cell, "pmos", finger_mirror, l_mirror, 1, x_well + WELL_ENC, y_mirror)
    x_mirror = dummy_pw.x2 + DUMMY_GAP
    mirror = mos(d, cell, "pmos", finger_mirror * ng_both, l_mirror, ng_both, x_mirror, y_mirror)
    dummy_pe = mos(d, cell, "pmos", finger_mirror, l_mirror, 1, mirror.x2 + DUMMY_GAP, y_mirror)
    mirror_units = ["A" if i % 4 in (1, 2) else "B" for i in range(ng_both)]
    x_east = dummy_pe.x2 + WELL_ENC
    box("pSD", dummy_pw.x1 - 0.18, mirror.y1 - 0.3, dummy_pe.x2 + 0.18, mirror.y2 + 0.3)  # pSD.b

    # ptap ring (south row, west column, north row) and the pair's columns
    width = max(x_east, tail.x2 + 0.4)
    south = d.tap(cell, "ptap1", 0, 0, width, TAP)
    north = d.tap(cell, "ptap1", 0, y_north, width, TAP)
    west = d.tap(cell, "ptap1", 0, TAP + TAP_GAP, TAP, y_north - TAP - 2 * TAP_GAP)
    col_w = d.tap(cell, "ptap1", x_col_west, y_row2 - 0.4, TAP, y_north - TAP_GAP - y_row2 + 0.4)
    col_e = d.tap(cell, "ptap1", x_col_east, y_row2 - 0.4, TAP, y_north - TAP_GAP - y_row2 + 0.4)
    box("Metal1", west[0], south[3] - 0.1, west[2], west[1] + 0.1)
    for col in (west, col_w, col_e):
        box("Metal1", col[0], col[3] - 0.1, col[2], north[1] + 0.1)

    # n-wells and their ties: the mirror's on vdd, the hold PMOS's on inp
    tie_vdd = d.tap(cell, "ntap1", dummy_pw.x1, mirror.y2 + 0.6, dummy_pe.x2 - dummy_pw.x1, 1.0)
    d.well(cell, "vdd", x_well, mirror.y1 - 0.5, x_east, tie_vdd[3] + 0.12 + 0.3)
    tie_inp = d.tap(cell, "ntap1", hold_p.x1, hold_p.y2 + 0.6, hold_p.x2 - hold_p.x1, 1.0)
    d.well(cell, "inp", x_hold_well, hold_p.y1 - 0.5, x_hold_well_east, tie_inp[3] + 0.12 + 0.3)

    # pair gates: inn rows face each other across the gap; inp bars on the outer edges
    inn_upper = [i for i, u in enumerate(upper) if u == "A"]
    inp_upper = [i for i, u in enumerate(upper) if u == "B"]
    inn_lower = [i for i, u in enumerate(lower) if u == "A"]
    inp_lower = [i for i, u in enumerate(lower) if u == "B"]
    inn_bar1 = contact_gates(d, cell, row1, inn_upper, "bottom")
    inn_bar2 = contact_gates(d, cell, row2, inn_lower, "top")
    inp_bar1 = contact_gates(d, cell, row1, inp_upper, "top")
    inp_bar2 = contact_gates(d, cell, row2, inp_lower, "bottom")
    inn_bar = (min(inn_bar1[0], inn_bar2[0]), inn_bar2[1], max(inn_bar1[2], inn_bar2[2]), inn_bar1[3])
    box("Metal1", *inn_bar)

    # pair dummies: gate, source and drain on vss, joined to their ptap column
    for dummy, side, col in ((dummy_nw1, "top", col_w), (dummy_nw2, "bottom", col_w),
                             (dummy_ne1, "top", col_e), (dummy_ne2, "bottom", col_e)):
        bar = contact_gates(d, cell, dummy, [0], side)
        xa = min(col[0], dummy.strips[0][0])
        xb = max(col[2], dummy.strips[-1][1])
        box("Metal1", xa, min(bar[1], dummy.y1), xb, max(bar[3], dummy.y2))

    # mirror gates, all n1m, bar on the south side; dummies on vdd
    mirror_bar = contact_gates(d, cell, mirror, list(range(ng_both)), "bottom")
    for dummy in (dummy_pw, dummy_pe):
        bar = contact_gates(d, cell, dummy, [0], "bottom")
        box("Metal1", dummy.strips[0][0], bar[1], dummy.strips[-1][1], tie_vdd[1] + 0.1)

    # tail, footer and hold gates
    tail_bar = contact_gates(d, cell, tail, list(range(ng_tail)), "bottom")
    footer_bar = contact_gates(d, cell, footer, list(range(ng_footer)), "top")
    hold_p_bar = contact_gates(d, cell, hold_p, list(range(ng_hold_p)), "bottom")
    hold_n_bar = contact_gates(d, cell, hold_n, list(range(ng_hold_n)), "top")

    # ---- nets of each Metal1 strip ----
    def drains(units, a, b, common):
        """Net of each strip of an ABBA-type row: even strips drains, odd strips the common source."""
        nets = []
        for j in range(len(units) + 1):
            unit = units[j] if j < len(units) else units[j - 1]
            nets.append((a if unit == "A" else b) if j % 2 == 0 else common)
        return nets

    def strips_of(dev, nets, net):
        return [dev.strip(j) for j, n in enumerate(nets) if n == net]

    upper_nets = drains(upper, "n1m", "n1", "tail")
    lower_nets = drains(lower, "n1m", "n1", "tail")
    mirror_nets = drains(mirror_units, "n1m", "n1", "vdd")

    # Metal1 straps: diode, vdd and vss combs, inp well tie
    for j, net in enumerate(mirror_nets):
        x1, x2 = mirror.strips[j]
        if net == "n1m":  # an end strip lies beyond the bar: close the gap
            box("Metal1", min(x1, mirror_bar[2]), mirror_bar[1], max(x2, mirror_bar[0]), mirror.y1 + 0.01)
        elif net == "vdd":
            box("Metal1", x1, mirror.y2 - 0.01, x2, tie_vdd[1] + 0.1)
    for j, (x1, x2) in enumerate(footer.strips):
        if j % 2 == 0:
            box("Metal1", x1, south[3] - 0.1, x2, footer.y1 + 0.01)
    for j, (x1, x2) in enumerate(hold_p.strips):
        if j % 2 == 0:
            box("Metal1", x1, hold_p.y2 - 0.01, x2, tie_inp[1] + 0.1)
    x_strap = max(footer_bar[0], hold_p_bar[0]) + PAD / 2

    # ---- tracks: Metal2 at y over strips (via1 at each x), Metal3 at x ----
    track = {  # Metal2 track heights in the pair: upper row from its south edge, lower row from its north
        "n1m_upper": y_row1 + 0.3, "n1_upper": y_row1 + 0.3 + PITCH, "tail_upper": y_row1 + 0.3 + 2 * PITCH,
        "n1_lower": y_row2 + finger_pair - 0.3, "n1m_lower": y_row2 + finger_pair - 0.3 - PITCH,
        "tail_lower": y_row2 + finger_pair - 0.3 - 2 * PITCH,
    }
    x_tail, x_n1 = row1.strip(1), row1.strip(2)
    x_n1m = 2 * row1.strip(2) - row1.strip(1)
    x_inp = x_col_west + TAP / 2
    y_s5, y_tail = y_bottom + 0.25 * finger_tail, y_bottom + 0.75 * finger_tail
    y_inp = y_gap - 1.0
    tail_drains = [tail.strip(j) for j in range(0, ng_tail + 1, 2)]
    tail_sources = [tail.strip(j) for j in range(1, ng_tail + 1, 2)]
    footer_drains = [footer.strip(j) for j in range(1, ng_footer + 1, 2)]
    hold_p_inn = [hold_p.strip(j) for j in range(1, ng_hold_p + 1, 2)]
    hold_p_inp = [hold_p.strip(j) for j in range(0, ng_hold_p + 1, 2)]
    hold_n_inn = [hold_n.strip(j) for j in range(1, ng_hold_n + 1, 2)]
    hold_n_inp = [hold_n.strip(j) for j in range(0, ng_hold_n + 1, 2)]
    inn_x = inn_bar[0] + PAD / 2
    inp1_x, inp2_x = inp_bar1[0] + PAD / 2, inp_bar2[0] + PAD / 2
    y_inp1 = bar_via(d, cell, inp_bar1, inp1_x, "top")
    y_inp2 = bar_via(d, cell, inp_bar2, inp2_x, "bottom")
    x_hold, x_vbn = hold_n.strip(ng_hold_n // 2), tail_bar[0] + PAD / 2
    y_hold = bar_via(d, cell, hold_n_bar, x_hold, "top", stack=2)
    y_vbn = bar_via(d, cell, tail_bar, x_vbn, "bottom", stack=2)
    y_run = bar_via(d, cell, footer_bar, x_strap, "top")
    y_holdb = bar_via(d, cell, hold_p_bar, x_strap, "bottom")
    upper_on = lambda net: strips_of(row1, upper_nets, net)  # noqa: E731
    lower_on = lambda net: strips_of(row2, lower_nets, net)  # noqa: E731
    mirror_on = lambda net: strips_of(mirror, mirror_nets, net)  # noqa: E731
    metal2 = [  # net, y, via1 x list, Metal2 extent (x list)
        ("n1m", track["n1m_upper"], upper_on("n1m") + mirror_on("n1m"), []),
        ("n1", track["n1_upper"], upper_on("n1"), [x_n1]),
        ("tail", track["tail_upper"], upper_on("tail"), [x_tail]),
        ("n1", track["n1_lower"], lower_on("n1") + mirror_on("n1"), [x_n1]),
        ("n1m", track["n1m_lower"], lower_on("n1m"), [x_n1m]),
        ("tail", track["tail_lower"], lower_on("tail"), [x_tail]),
        ("tail", y_tail, tail_drains, [x_tail]),
        ("s5", y_s5, tail_sources + footer_drains, []),
        ("inn", y_gap, [inn_x] + hold_p_inn + hold_n_inn, []),
        ("inp", y_inp, hold_p_inp + hold_n_inp, [x_inp]),
        ("inp", y_inp1, [], [inp1_x, x_inp]),
        ("inp", y_inp2, [], [inp2_x, x_inp]),
        ("holdb", y_holdb, [], [x_strap]),
        ("run", y_run, [], [x_strap]),
    ]
    metal3 = [  # net, x, via2 y list
        ("n1", x_n1, [track["n1_upper"], track["n1_lower"]]),
        ("n1m", x_n1m, [track["n1m_upper"], track["n1m_lower"]]),
        ("tail", x_tail, [track["tail_upper"], track["tail_lower"], y_tail]),
        ("inp", x_inp, [y_inp1, y_inp2, y_inp]),
    ]
    vias2 = {}
    for net, x, ys in metal3:
        for y in ys:
            vias2.setdefault(round(y, 3), []).append(x)
    for net, y, xs, extent in metal2:
        for x in xs:
            d.via(cell, "Metal1", x, y)
        x1, x2 = min(xs + extent), max(xs + extent)
        horizontal(d, cell, "Metal2", y, x1, x2)
        # landings closer than Mn.b: fill the notch between them
        pads = sorted(xs + [x for x in vias2.get(round(y, 3), []) if x1 <= x <= x2])
        for a, b in zip(pads, pads[1:]):
            if 0 < b - a < PAD + 0.21:
                box("Metal2", a, y - PAD / 2, b, y + PAD / 2)
    for net, x, ys in metal3:
        for y in ys:
            d.via(cell, "Metal2", x, y)
        vertical(d, cell, "Metal3", x, min(ys), max(ys))

    # vdd and vss port landings on the ties
    x_vdd = tie_vdd[2] - 0.6
    d.vias(cell, "Metal1", "Metal2", x_vdd, tie_vdd[1], tie_vdd[2], tie_vdd[3])
    x_vss, y_vss = (row2.x1 + row2.x2) / 2, (south[1] + south[3]) / 2
    d.vias(cell, "Metal1", "Metal2", x_vss - 0.5, y_vss - 0.17, x_vss + 0.5, y_vss + 0.17)

    # ---- ports at the boundary ----
    edge = cell.dbbox()
    left, bottom, right, top = edge.left, edge.bottom, edge.right, edge.top
    half = 0.15
    ports = {
        "inn": ("Metal2", left, y_gap - half, left + 0.6, y_gap + half),
        "run": ("Metal3", left + X_RUN - half, top - 0.6, left + X_RUN + half, top),
        "holdb": ("Metal3", left + X_HOLDB - half, top - 0.6, left + X_HOLDB + half, top),
        "n1": ("Metal2", right - 0.6, track["n1_lower"] - half, right, track["n1_lower"] + half),
        "vdd": ("Metal2", x_vdd, tie_vdd[1], right, tie_vdd[3]),
        "inp": ("Metal3", x_inp - half, top - 0.6, x_inp + half, top),
        "hold": ("Metal3", x_hold - half, top - 0.6, x_hold + half, top),
        "vbn": ("Metal3", x_vbn - half, bottom, x_vbn + half, bottom + 0.6),
        "vss": ("Metal2", x_vss - 0.5, bottom, x_vss + 0.5, y_vss + 0.17),
    }
    # port runs: from each net's track to its landing
    horizontal(d, cell, "Metal2", y_gap, left + PAD / 2, inn_x)
    horizontal(d, cell, "Metal2", y_holdb, left + PAD / 2, x_strap)
    horizontal(d, cell, "Metal2", y_run, left + PAD / 2, x_strap)
    # run and holdb leave on the north edge, over the west tap column
    for x, y in ((left + X_RUN, y_run), (left + X_HOLDB, y_holdb)):
        d.via(cell, "Metal2", x, y)
        vertical(d, cell, "Metal3", x, y, top - PAD / 2)
    horizontal(d, cell, "Metal2", track["n1_lower"], right - PAD / 2, max(mirror_on("n1")))
    vertical(d, cell, "Metal3", x_inp, top - PAD / 2, y_inp1)
    vertical(d, cell, "Metal3", x_hold, top - PAD / 2, y_hold)
    vertical(d, cell, "Metal3", x_vbn, bottom + PAD / 2, y_vbn)
    for name, (metal, x1, y1, x2, y2) in ports.items():
        d.pin(cell, metal, name, x1, y1, x2, y2)

    # origin at the lower left corner
    cell.transform(db.DTrans(-left, -bottom))
    shift = lambda v, origin: round(v - origin, 3)  # noqa: E731
    ports = {name: (metal, shift(x1, left), shift(y1, bottom), shift(x2, left), shift(y2, bottom))
             for name, (metal, x1, y1, x2, y2) in ports.items()}
    return cell, ports


if __name__ == "__main__":
    drawing = Drawing()
    trial(drawing, *draw(drawing), os.path.join(ROOT, "build", "trial_stage1"))

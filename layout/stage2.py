"""Cells stage2 (second stage, its footer M7f, Miller network, holds) and replica (bias of the nulling
device).

stage2, bottom up: M7's rows with M7f beside the lowest (its sources up to the tap row above it, its gate
on run down to the south edge); the holds in their vdd well west of M6 in its own well on n1 (tied on
top to its gate bar); Cc and Mz's rows in their well on vrz (ntaps above and below the rows, LU.a). n1
enters on the west edge at the height of M6's gate bar, where the holds' n1 strips rise to it; Mh5n and
Mh5p (nd to n1) are the first of their rows, at that entry. n1's preset devices are drawn in this cell but
away from it: the diode M6d with Mgd and Mgd0 under stage1 (_preset_diode), the sink M7d and its footer
M7df west of the core's `in` column (_preset_sink), with nd on a column west of the cell up to the holds'
top bus."""
# Routing: Metal1 device straps and gate lines, Metal2 horizontal, Metal3 vertical, Metal4 to TopMetal1 at Cc.

import math
import sys
from pathlib import Path

# klayout -r puts no script folder on sys.path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import METALS, Drawing, read_subcircuit, trial  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LINE = 0.29          # a line at a via: 0.19 cut, 0.05 enclosure
BAR = (0.20, 0.36)   # kit.mos: gate bar beyond the Activ edge
WELL_GAP = 1.8       # NW.b1
CELL_GAP = 3.5       # between the two cells' wells: NBL.c 3.2 between their ntaps
X_VSS = (0.0, 0.3)   # stage2's vss strap
X_G7 = 0.8           # M7's gate trunk (vbn)
X_M7 = 1.6           # M7 rows' left edge
M7F_GAP = 0.8        # M7 rows to the footer M7f beside them

# p+ rings on vss around the wells on n1, vrz and nd, whose source junctions are forward-biased by up to
# 0.5 V (at ss_hot): their Activ this far from the well (NW.e 0.24; pSD.b from the devices' pSD), each a
# band of kit.RING
RING_GAP = 0.40
RING_BAND = 0.30
RING_OFF = RING_GAP + RING_BAND   # the well's edge to the ring's outer edge
RING_EAST = 1.2      # n1's trunk (x_n1) to the ring's east side: 1 um clear of n1

# Holds: strip nets (source, drain) and gate net, left to right; gates on hold, holdb or run, each
# group joined by one gate bar
# n1's preset switch Mh5 first, at n1's entry on the west edge
HOLDS_N = [("mh5n", ("nd", "n1"), "hold"), ("mh3n", ("vref", "out"), "hold"), ("mh2n", ("x", "n1"), "hold")]
HOLDS_P = [("mh5p", ("nd", "n1"), "holdb"), ("mh2p", ("n1", "x"), "holdb"), ("mh3p", ("vref", "out"), "holdb"),
           ("mh1", ("vdd", "n1"), "run")]
# Metal2 buses under the holds, bottom up: out (on into M6's drains) beside x only; nd (to the preset's
# devices, west of the core) on top, clear of xmbn's tap line in the west channel
CHANNEL = ("vref", "vbn", "x", "out", "nd")
X_ND = -2.6          # nd's Metal3 column west of the cell, down to the preset's devices
BUS_PITCH = 0.8
# Metal2 gate lines of the holds to the west edge, above their gate bars (hold on the bar's via)
GATE_LINES = {"holdb": 0.9, "run": 1.5}


def _sink_row(c, finger, l, n, y, y_tap, tap_w, footer=None):
    """One row of n sink units (M7's or M7d's) at X_M7: its ptap row below on the vss column, the footer's
    sources strapped up to the tap where a footer (its device, its top edge) sits beside the row, Metal1 cuts
    on the sources' lower and the drains' upper track, and the gate bar onto the gate column X_G7. Returns
    the device and the two tracks' y."""
    m = c.mos("nmos", finger * n, l, n, X_M7, y)
    tap = c.tap("ptap1", X_M7, y_tap, tap_w, 0.5)
    c.box("Metal1", X_VSS[0], tap[1], tap[0] + 0.1, tap[3])
    if footer:
        foot, top = footer
        for x1, x2 in foot.sources:
            c.box("Metal1", x1, top, x2, tap[3])
    ys, yd = y + finger / 4, y + 3 * finger / 4
    for span in m.sources:
        c.via("Metal1", centre(span), ys)
    for span in m.drains:
        c.via("Metal1", centre(span), yd)
    b1, b2 = m.bars[0]
    c.box("Metal1", X_G7 - LINE / 2, b1, bar_span(m)[0], b2)
    c.stack("Metal1", "Metal3", X_G7, b1 + LINE / 2)
    return m, ys, yd


def subcircuit(name):
    """The sized devices of one subcircuit in spice/NAME.sp (kit.Instance: w, l, ng, finger in um), by
    instance name without its x."""
    _, instances = read_subcircuit(ROOT / "spice" / f"{name}.sp", name)
    return {x.name[1:]: x for x in instances if "w" in x.params}


def active_width(l, ng):
    return ng * (l + 0.38) + 0.30


def split(total, parts):
    base, extra = divmod(total, parts)
    return [base + 1] * extra + [base] * (parts - extra)


def _size(value):
    """A PCell size on the 5 nm grid, as the kit's string."""
    return f"{round(value / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


# Drawing in the region's coordinates
class Canvas:
    """One cell, drawn in stage2's coordinates; the replica's shapes are shifted by its offset."""

    def __init__(self, d, cell, dx=0.0, dy=0.0):
        self.d, self.cell, self.dx, self.dy = d, cell, dx, dy

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(self.cell, layer, x1 - self.dx, y1 - self.dy, x2 - self.dx, y2 - self.dy)

    def well(self, net, x1, y1, x2, y2):
        self.d.well(self.cell, net, x1 - self.dx, y1 - self.dy, x2 - self.dx, y2 - self.dy)

    def hline(self, layer, x1, x2, y, width=LINE):
        self.d.line(self.cell, layer, (x1 - self.dx, y - self.dy), (x2 - self.dx, y - self.dy), width)

    def vline(self, layer, x, y1, y2, width=LINE):
        self.d.line(self.cell, layer, (x - self.dx, y1 - self.dy), (x - self.dx, y2 - self.dy), width)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, bottom, top, x, y):
        self.d.stack(self.cell, bottom, top, x - self.dx, y - self.dy)

    def via(self, metal, x, y):
        self.stack(metal, METALS[METALS.index(metal) + 1], x, y)

    def mos(self, kind, w, l, ng, x, y, gate="top"):
        m = self.d.mos(self.cell, kind, round(w, 3), l, ng, x - self.dx, y - self.dy, gate)
        m.x += self.dx
        m.y += self.dy
        m.bars = [(a + self.dy, b + self.dy) for a, b in m.bars]
        m.strips = [(a + self.dx, b + self.dx) for a, b in m.strips]
        m.gates = [(a + self.dx, b + self.dx) for a, b in m.gates]
        return m

    def tap(self, kind, x, y, w, l):
        """A ptap1 or ntap1 with its Activ's lower left at (x, y); returns its Metal1 box."""
        x1, y1, x2, y2 = self.d.tap(self.cell, kind, x - self.dx, y - self.dy, w, l)
        return (x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    def ring(self, x1, y1, x2, y2):
        """A p+ ring on vss (kit.Drawing.ring); returns its Metal1 bands."""
        bands = self.d.ring(self.cell, x1 - self.dx, y1 - self.dy, x2 - self.dx, y2 - self.dy, RING_BAND)
        return [(a + self.dx, b + self.dy, c + self.dx, e + self.dy) for a, b, c, e in bands]

    def pin(self, metal, name, x1, y1, x2, y2):
        """A port in the cell's own coordinates, returned as (metal, x1, y1, x2, y2) in them."""
        x1, y1, x2, y2 = x1 - self.dx, y1 - self.dy, x2 - self.dx, y2 - self.dy
        self.d.pin(self.cell, metal, name, x1, y1, x2, y2)
        return (metal, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))


def centre(span):
    return (span[0] + span[1]) / 2


def bar_span(m):
    """x span of a Mos's gate bar (kit.mos: 0.13 um either side of the outer gate centres)."""
    return centre(m.gates[0]) - 0.13, centre(m.gates[-1]) + 0.13


class Plan:
    """Coordinates that the replica shares with stage2 (stage2's origin, um)."""


# stage2
def _stage2(c, s, d):
    m6, mz, m7, m7f, cc = s["m6"], s["mz"], s["m7"], s["m7f"], s["cc"]
    p = Plan()
    ports = {}

    # x: hold row, then M6 and Mz right-aligned at xr
    hold_x, x = {}, 1.4
    for name, _, _ in HOLDS_N:
        hold_x[name] = x
        x += active_width(s[name].l, s[name].ng) + 0.7
    x += 0.5
    well_left = x - 0.31
    for name, _, _ in HOLDS_P:
        hold_x[name] = x
        x += active_width(s[name].l, s[name].ng) + 0.7
    hold_right = x - 0.7
    ref = max(hold_right + 2.5, cc.w + 2.9)
    rows_z = max(1, round(mz.ng / m6.ng))
    counts_z = split(mz.ng, rows_z)
    w6 = active_width(m6.l, m6.ng)
    xr = ref + max(w6, active_width(mz.l, max(counts_z)))
    x6 = xr - w6
    # M6's own well (on n1) and the holds' (on vdd) apart by NW.b1
    assert x6 - 0.31 - WELL_GAP >= hold_right + 0.31, "M6's n1 well reaches the holds' vdd well"
    x_out, x_x, x_n1 = ref - 2.0, ref - 0.8, xr + 1.0
    vrz_strap = (xr + 0.3, xr + 0.56)

    # y: M7 rows with the footer M7f beside the lowest ones, the holds' vdd well and M6's n1 well, the vrz
    # well (Mz). M7f's sources rise to the tap row of the first M7 row above it.
    f7, f6, fz, f7f = m7.finger, m6.finger, mz.finger, m7f.finger
    w7f = active_width(m7f.l, m7f.ng)
    x7f = xr - w7f
    pitch7 = f7 + 1.45
    k_top = math.ceil((f7f + 0.35 + BAR[1] + 0.5 - 0.6) / pitch7)   # M7f's gate bar above the cell's edge
    counts7, left = [], m7.ng
    while left:
        right = x7f - M7F_GAP if len(counts7) < k_top else xr - 0.3
        n = min(left, int((right - X_M7 - 0.3) // (m7.l + 0.38)))
        counts7.append(n)
        left -= n
    assert len(counts7) > k_top, "M7's rows end below M7f's tap row"
    tap7 = [0.6 + pitch7 * k for k in range(len(counts7))]
    a7 = [y + 0.85 for y in tap7]  # pSD.j: 0.3 from the tap's pSD to the gate
    a7f = tap7[k_top] - 0.35 - f7f
    yw = a7[-1] + f7 + BAR[1] + 0.4
    y6 = yw + 1.8
    bus = {net: y6 + 0.4 + BUS_PITCH * k for k, net in enumerate(CHANNEL)}
    f_hold = max(s[name].finger for name, _, _ in HOLDS_N + HOLDS_P)
    yt = bus[CHANNEL[-1]] + 0.6 + f_hold
    assert y6 + f6 + BAR[0] >= yt + max(GATE_LINES.values()) + 0.41, "M6's gate bar runs over the holds' gate lines"
    ntap6 = y6 + f6 + 0.6
    well_top = ntap6 + 1.0 + 0.24
    yz = well_top + WELL_GAP
    ntap_zb = yz + 0.24
    az = [ntap_zb + 1.0 + 0.6 + (fz + 0.9) * k for k in range(rows_z)]
    ntap_z = az[-1] + fz + 0.6
    z_top = ntap_z + 1.0 + 0.24
    top = max(z_top + 0.5, yz + cc.l + 0.9)

    # M7f: the footer between M7's sources (s7) and vss, gate run on a bar below it
    mf = c.mos("nmos", m7f.w, m7f.l, m7f.ng, x7f, a7f, gate="bottom")
    x_s7 = centre(mf.drains[0])
    s7_ys = []

    # M7 rows: drains on the upper Metal2 track to the out trunk, sources on the lower to the s7 trunk
    for k, n in enumerate(counts7):
        tap_w = xr - X_M7 if k == k_top else active_width(m7.l, n)
        m, ys, yd = _sink_row(c, f7, m7.l, n, a7[k], tap7[k], tap_w,
                              (mf, a7f + f7f) if k == k_top else None)
        c.hline("Metal2", min(centre(m.drains[0]), x_out), max(centre(m.drains[-1]), x_out), yd)
        c.via("Metal2", x_out, yd)
        beside = a7f + 0.3 <= ys <= a7f + f7f - 0.3
        east = max(centre(m.sources[-1]), centre(mf.drains[-1]) if beside else x_s7)
        c.hline("Metal2", min(centre(m.sources[0]), x_s7), east, ys)
        if beside:
            for span in mf.drains:
                c.via("Metal1", centre(span), ys)
        c.via("Metal2", x_s7, ys)
        s7_ys.append(ys)
    c.vline("Metal3", x_s7, min(s7_ys), max(s7_ys))
    c.vline("Metal3", X_G7, a7[0] + f7 + BAR[0] + LINE / 2, bus["vbn"])
    c.box("Metal1", X_VSS[0], tap7[0], X_VSS[1], yt - 1.3)
    # M7f's gate: a landing under its bar at the east end, down to the south edge
    g1, g2 = mf.bars[0]
    x_run = centre(mf.gates[-1])
    c.box("Metal1", x_run - LINE / 2, g2 - LINE, x_run + LINE / 2, g2)
    c.stack("Metal1", "Metal3", x_run, g2 - LINE / 2)
    c.vline("Metal3", x_run, LINE / 2, g2 - LINE / 2)
    ports["run_m7f"] = c.pin("Metal3", "run", x_run - 0.3, 0.0, x_run + 0.3, 0.6)

    # the holds' vdd well: its ntap row along the bottom, on Metal1 on under M6's sources
    c.well("vdd", well_left, yw, hold_right + 0.31, yt + 0.5)
    ntap = c.tap("ntap1", well_left + 0.24, yw + 0.24, hold_right + 0.31 - 0.24 - (well_left + 0.24), 1.0)
    # M6's vdd: a bar under the ring (ring_y1, below), from the ntap's east end, M7's gate bars 0.22 below
    # (M1.e), the ring 0.22 above
    ring_y1 = y6 - 0.31 - RING_OFF
    ring_x1 = (x_out + x_x - RING_BAND) / 2    # midway between the out and x trunks
    vdd_bar = (ntap[2] - 1.0, yw - 0.18, xr - 0.07, ring_y1 - 0.22)
    c.box("Metal1", *vdd_bar)
    c.box("Metal1", vdd_bar[0], vdd_bar[1], ring_x1 - 0.25, ntap[3])
    # M6 in its own n-well on n1, tied on top to its gate bar; the well hugs the device and the tap
    m = c.mos("pmos", m6.w, m6.l, m6.ng, x6, y6)
    c.well("n1", x6 - 0.31, y6 - 0.31, xr + 0.31, well_top)
    # its sources over the ring on Metal2 down to the vdd bar
    y_bar = (vdd_bar[1] + vdd_bar[3]) / 2
    for span in m.sources:
        c.via("Metal1", centre(span), y6 + 0.35)
        c.vline("Metal2", centre(span), y_bar, y6 + 0.35)
        c.via("Metal1", centre(span), y_bar)
    tracks = max(1, round(f6 / 6))
    for yd in [bus["out"]] + [y6 + f6 * (k + 0.5) / tracks for k in range(1, tracks)]:
        for span in m.drains:
            c.via("Metal1", centre(span), yd)
        c.hline("Metal2", x_out, centre(m.drains[-1]), yd)
        c.via("Metal2", x_out, yd)
    g6 = m.bars[0]
    g6_left, g6_right = bar_span(m)
    c.box("Metal1", g6_right, g6[0], x_n1 + LINE / 2, g6[1])
    c.stack("Metal1", "Metal3", x_n1, g6[0] + LINE / 2)
    tap6 = c.tap("ntap1", xr - 1.93, ntap6, 1.0, 1.0)   # as Mz's: its nBuLay well inside the well's (NBL.a)
    c.box("Metal1", tap6[0], g6[0], tap6[2], tap6[1] + 0.1)

    # holds, top-aligned at yt; strips down to their channel bus, n1 strips up to M6's gate bar
    taps = {net: [] for net in CHANNEL}
    gates = {"hold": [], "holdb": [], "run": []}
    risers = []
    hold_tap = c.tap("ptap1", 0.5, yt - 2.0, 0.5, 2.0)
    c.box("Metal1", X_VSS[0], yt - 1.6, hold_tap[0] + 0.05, yt - 1.3)
    for name, nets, gate in HOLDS_N + HOLDS_P:
        dev = s[name]
        kind = "pmos" if (name, nets, gate) in HOLDS_P else "nmos"
        a = yt - dev.finger
        m = c.mos(kind, dev.w, dev.l, dev.ng, hold_x[name], a)
        gates[gate].append(m)
        for i, span in enumerate(m.strips):
            net, cx = nets[i % 2], centre(span)
            if net in bus:
                c.box("Metal1", span[0], bus[net] - LINE / 2, span[1], a)
                c.via("Metal1", cx, bus[net])
                taps[net].append(cx)
            elif net == "vdd":
                c.box("Metal1", span[0], ntap[1], span[1], a)
            elif net == "vss":
                c.box("Metal1", hold_tap[2] - 0.05, a + dev.finger / 2 - 0.15, span[1], a + dev.finger / 2 + 0.15)
            elif net == "n1":
                # Metal3 over the gate lines
                c.stack("Metal1", "Metal3", cx, a + dev.finger / 2)
                risers.append((cx, a + dev.finger / 2))
    yn1 = g6[0] + LINE / 2
    for cx, y in risers:
        c.vline("Metal3", cx, y, yn1)
        c.stack("Metal1", "Metal3", cx, yn1)
    # n1 enters on the west edge at the height of M6's gate bar, onto the risers' landings
    # on Metal1 as far as the ring, over it on Metal2 (past the run gate line's end), and on to the gate bar
    x_west = min(cx for cx, _ in risers)
    x_up, x_down = ring_x1 - 0.18 - LINE / 2, x6 - 0.35
    c.box("Metal1", x_west - LINE / 2, g6[0], x_up + LINE / 2, g6[1])
    c.box("Metal1", x_down - LINE / 2, g6[0], g6_left, g6[1])
    for x in (x_up, x_down):
        c.via("Metal1", x, yn1)
    c.hline("Metal2", x_up, x_down, yn1)
    c.hline("Metal2", LINE / 2, x_west, yn1)
    ports["n1"] = c.pin("Metal2", "n1", 0.0, yn1 - LINE / 2, 0.6, yn1 + LINE / 2)
    for gate, devices in gates.items():
        if devices:
            b1, b2 = devices[0].bars[0]
            c.box("Metal1", bar_span(devices[0])[0], b1, bar_span(devices[-1])[1], b2)
    yg = yt + BAR[0] + LINE / 2
    c.via("Metal1", centre(gates["hold"][0].gates[0]), yg)
    c.hline("Metal2", LINE / 2, centre(gates["hold"][0].gates[0]), yg)
    ports["hold"] = c.pin("Metal2", "hold", 0.0, yg - LINE / 2, 0.6, yg + LINE / 2)
    for net, dy in GATE_LINES.items():
        xb = centre(gates[net][0].gates[0])
        c.box("Metal1", xb - LINE / 2, yt + BAR[0], xb + LINE / 2, yt + BAR[0] + 0.4)   # M1.d
        c.via("Metal1", xb, yg)
        c.vline("Metal2", xb, yg, yt + dy)
        c.hline("Metal2", LINE / 2, xb, yt + dy)
        ports[net] = c.pin("Metal2", net, 0.0, yt + dy - LINE / 2, 0.6, yt + dy + LINE / 2)

    # channel buses: to their trunks or to the west edge
    ends = {"x": x_x, "out": x_out, "vbn": X_G7, "nd": X_ND}
    for net, y in bus.items():
        xs = taps[net] + ([ends[net]] if net in ends else [])
        if net in ("vbn", "vref"):
            xs.append(LINE / 2)
            ports[net] = c.pin("Metal2", net, 0.0, y - LINE / 2, 0.6, y + LINE / 2)
        c.hline("Metal2", min(xs), max(xs), y)
        if net in ends:
            c.via("Metal2", ends[net], y)

    # vrz well: Mz rows, x on the lower track, n1 on the upper, gates to the vrz strap
    x_z = xr - active_width(mz.l, max(counts_z))
    # one rectangle: an L-shaped well leaves a notch in the nBuLay that the deck derives from it (NBL.b)
    c.well("vrz", x_z - 0.31, yz, xr + 0.31, z_top)
    c.box("pSD", x_z - 0.18, az[0] - 0.3, xr + 0.18, az[-1] + fz + 0.3)
    for k, n in enumerate(counts_z):
        m = c.mos("pmos", fz * n, mz.l, n, xr - active_width(mz.l, n), az[k])
        yx, yn = az[k] + fz / 4, az[k] + 3 * fz / 4
        for span in m.drains:
            c.via("Metal1", centre(span), yx)
        for span in m.sources:
            c.via("Metal1", centre(span), yn)
        c.hline("Metal2", x_x, centre(m.drains[-1]), yx)
        c.via("Metal2", x_x, yx)
        c.hline("Metal2", centre(m.sources[0]), x_n1, yn)
        c.via("Metal2", x_n1, yn)
        c.box("Metal1", bar_span(m)[1] - 0.05, m.bars[0][0], vrz_strap[1], m.bars[0][1])
    # vrz leaves at the height of the replica's vrz line, beside Mz's middle row
    yv = az[len(az) // 2] + fz / 4
    # its nBuLay inside the one the deck derives from the well (NBL.a); tied to the strap
    # ntaps above and below the rows (LU.a: 20 um at most from any P+ in the well)
    tap = c.tap("ntap1", xr - 1.93, ntap_z, 1.0, 1.0)
    tap_b = c.tap("ntap1", xr - 1.93, ntap_zb, 1.0, 1.0)
    for t in (tap, tap_b):
        c.box("Metal1", t[2] - 0.1, t[1], vrz_strap[1], t[3])
    c.box("Metal1", vrz_strap[0], tap_b[1], vrz_strap[1], tap[3])
    c.via("Metal1", centre(vrz_strap), yv)
    c.hline("Metal2", centre(vrz_strap), xr + 1.6 - LINE / 2, yv)
    ports["vrz"] = c.pin("Metal2", "vrz", xr + 1.0, yv - LINE / 2, xr + 1.6, yv + LINE / 2)
    c.vline("Metal3", x_n1, g6[0] + LINE / 2, az[-1] + 3 * fz / 4)

    # the ring around M6's well and Mz's: its west side between the out and x trunks, its bottom
    # between the wells and M6's vdd bar, its east side past M6's gate bar (n1's landing at x_n1)
    ring = (ring_x1, ring_y1, x_n1 + RING_EAST + RING_BAND, z_top + RING_OFF)
    assert ring[0] >= hold_right + 0.31 + RING_GAP, "the ring reaches the holds' well"
    assert ring[0] + RING_BAND <= min(x6, x_z) - 0.31 - RING_GAP, "the ring reaches M6's or Mz's well"
    assert vdd_bar[3] - vdd_bar[1] >= 0.5, "M6's vdd bar"
    p.ring = c.ring(*ring)

    # Cc: bottom plate (out) at its lower right corner, top plate (x) through a Metal5 island
    mim_right = ref - 2.3
    cap = d.pcell("cmim", w=_size(cc.w), l=_size(cc.l))
    d.place(c.cell, cap, mim_right - cc.w, yz)
    c.stack("Metal3", "Metal5", x_out, yz - 0.25)
    yi = yz + 1.0
    c.box("Metal5", ref - 1.4, yi, ref - 0.45, yi + 1.5)
    c.stack("Metal3", "Metal5", x_x, yi + 0.3)
    c.box("TopVia1", ref - 1.135, yi + 0.89, ref - 0.715, yi + 1.31)
    c.box("TopMetal1", mim_right - 1.0, yi + 0.28, ref - 0.29, yi + 1.92)

    # trunks
    c.vline("Metal3", x_x, bus["x"], max(az[-1] + fz / 4, yi + 0.3))
    c.vline("Metal3", x_out, LINE / 2, yz - 0.25)
    ports["out"] = c.pin("Metal3", "out", x_out - 0.3, 0.0, x_out + 0.3, 0.6)

    # supplies
    c.via("Metal1", X_VSS[0] + LINE / 2, tap7[0] + 0.25)
    ports["vss"] = c.pin("Metal2", "vss", 0.0, tap7[0] + 0.25 - LINE / 2, 0.6, tap7[0] + 0.25 + LINE / 2)
    yv = (ntap[1] + ntap[3]) / 2
    c.via("Metal1", ntap[0] + 0.2, yv)
    c.hline("Metal2", LINE / 2, ntap[0] + 0.2, yv)
    ports["vdd"] = c.pin("Metal2", "vdd", 0.0, yv - LINE / 2, 0.6, yv + LINE / 2)

    p.xr, p.yw, p.y6, p.az, p.a7, p.tap7, p.well_top = xr, yw, y6, az, a7, tap7, well_top
    p.y_nd = bus["nd"]
    return ports, p


# n1's preset devices, in two groups drawn in stage2's cell in their own coordinates (the Canvas's offset).
# The sink (M7d, 80 units, and its footer M7df) fills the strip west of the core's `in` column; the diode
# M6d (with M7d's gate pass Mgd and pull-down Mgd0) sits under stage1 at the west channel, the nearest free
# place to M6. nd and gd are two straight Metal2 lines from the sink to the diode's group (nd on to its
# column west of stage2), so that nd's wiring stays off n1 (it reaches n1 only through Mh5).
SINK_ROWS = 10       # M7d's units in this many rows (8 a row, so that its columns keep 1.7 um off `in`)
ND_GD = 0.8          # nd's line this far over gd's


def _sink_plan(s):
    """The sink's east column (sd) x and run line y in its own coordinates."""
    w7 = active_width(s["m7d"].l, max(split(s["m7d"].ng, SINK_ROWS)))
    return X_M7 + w7 + 0.65 + 0.7, 1.0 - BAR[0] - LINE / 2


def _diode_plan(s):
    """The diode group's east edge in its own coordinates."""
    w6 = active_width(s["m6d"].l, s["m6d"].ng)
    return 0.31 + w6 + 0.31 + 0.6 + active_width(s["mgd"].l, s["mgd"].ng) + 0.5 + \
        active_width(s["mgd0"].l, s["mgd0"].ng) + 0.3


def _preset_sink(c, s, y_vss):
    """M7df at the bottom (gate run on a bar under it, a ptap row below that, its sources up to the first
    tap row), M7d's rows above (a ptap row under each, gates on the gd column at the west edge, sources on
    the sd column at the east edge and drains on the nd column inside it, off the `in` column east of the
    sink). Returns the ports (run on the east edge at the bar's landing; vss at the foot of the west vss
    strap, at y_vss), the starts of the gd and nd lines and the sink's top."""
    m7d, m7df = s["m7d"], s["m7df"]
    ports = {}
    f7, ff = m7d.finger, m7df.finger
    pitch = f7 + 1.45
    rows = split(m7d.ng, SINK_ROWS)
    x_sd, y_run = _sink_plan(s)
    x_nd = x_sd - 0.7          # sd (still while awake) on the east column, beside the `in` column
    right = x_sd + 0.3
    a_f = 1.0
    t0 = a_f + ff + 0.35      # pSD.j: the first tap row 0.35 over M7df's Activ
    tap = [t0 + pitch * k for k in range(len(rows))]
    a = [y + 0.85 for y in tap]
    y_gd = t0 - 0.19           # under the first tap row's Metal1, over M7df's Activ
    y_nd = y_gd + ND_GD

    # M7df: sources up to the first tap row, drains (sd) on a track to the sd column, gate run below
    mf = c.mos("nmos", m7df.w, m7df.l, m7df.ng, X_M7, a_f, gate="bottom")
    y_sf = a_f + ff / 2
    for span in mf.drains:
        c.via("Metal1", centre(span), y_sf)
    c.hline("Metal2", centre(mf.drains[0]), x_sd, y_sf)
    c.via("Metal2", x_sd, y_sf)
    g1, g2 = mf.bars[0]
    x_run = centre(mf.gates[-1])
    c.box("Metal1", x_run - LINE / 2, g2 - LINE, x_run + LINE / 2, g2)
    assert abs(y_run - (g2 - LINE / 2)) < 1e-6
    # a ptap row under the gate bar as well: the first tap row alone left M7df's foot 11.9 um from a tie
    t = c.tap("ptap1", X_M7, a_f - 2.1, active_width(m7df.l, m7df.ng), 0.5)
    c.box("Metal1", X_VSS[0], t[1], t[0] + 0.1, t[3])
    c.via("Metal1", x_run, y_run)
    c.hline("Metal2", x_run, right - LINE / 2, y_run)
    ports["run_p"] = c.pin("Metal2", "run", right - 0.6, y_run - LINE / 2, right, y_run + LINE / 2)

    # M7d's rows: sources (sd) on the lower track, drains (nd) on the upper
    sd_ys, nd_ys = [y_sf], [y_nd]
    for k, n in enumerate(rows):
        m, ys, yd = _sink_row(c, f7, m7d.l, n, a[k], tap[k], active_width(m7d.l, n),
                              (mf, a_f + ff) if k == 0 else None)
        c.hline("Metal2", centre(m.sources[0]), x_sd, ys)
        c.via("Metal2", x_sd, ys)
        c.hline("Metal2", centre(m.drains[0]), x_nd, yd)
        c.via("Metal2", x_nd, yd)
        sd_ys.append(ys)
        nd_ys.append(yd)
    c.vline("Metal3", x_sd, min(sd_ys), max(sd_ys))
    c.vline("Metal3", x_nd, min(nd_ys), max(nd_ys))
    c.via("Metal2", x_nd, y_nd)
    c.vline("Metal3", X_G7, y_gd, a[-1] + f7 + BAR[0] + LINE / 2)
    c.via("Metal2", X_G7, y_gd)
    # vss: the west strap over every tap row, down to the south vss trunk's level
    c.box("Metal1", X_VSS[0], y_vss - LINE / 2, X_VSS[1], tap[-1] + 0.5)
    c.via("Metal1", centre(X_VSS), y_vss)
    ports["vss_s"] = c.pin("Metal2", "vss", X_VSS[0], y_vss - LINE / 2, X_VSS[1], y_vss + LINE / 2)
    return ports, (X_G7, y_gd), (x_nd, y_nd), tap[-1] + pitch


def _preset_diode(c, s):
    """M6d in its own n-well on nd (a diode: drains up to its gate bar, tied on top to the ntap as M6 to
    n1), sources on a track to the east edge (vdd), and Mpn (nd to vdd, gate hold) in the same well over
    its gate bar; east of it Mgd (gd to vbn, gate hold) and Mgd0 (gd to
    vss, gate holdb) over a ptap row. Local y 0 is M6d's Activ; nd's line runs at 3/4 of its finger, over
    its drains, and gd's ND_GD under it, onto Mgd's drain. Ports on the east edge (Metal2): vdd, holdb,
    vbn and hold; vss at the tap row's west end."""
    m6d, mgd, mgd0, mpn = s["m6d"], s["mgd"], s["mgd0"], s["mpn"]
    ports = {}
    f6 = m6d.finger
    w6 = active_width(m6d.l, m6d.ng)
    x6 = 0.31
    x_gd = x6 + w6 + 0.31 + 0.6
    x_gd0 = x_gd + active_width(mgd.l, mgd.ng) + 0.5
    x_end = x_gd0 + active_width(mgd0.l, mgd0.ng)
    right = _diode_plan(s)
    y_nd = 3 * f6 / 4
    y_gd = y_nd - ND_GD
    a_g = y_gd - 3.7
    assert a_g + mgd.finger + 1.0 < f6 + 0.6 + 1.24 + 0.5, "Mgd's hold line runs over M6d's well"

    # M6d
    m = c.mos("pmos", m6d.w, m6d.l, m6d.ng, x6, 0.0)
    bar = m.bars[0]
    for x1, x2 in m.drains:
        c.box("Metal1", x1, f6 - 0.1, x2, bar[1])
    for span in m.drains:
        c.via("Metal1", centre(span), y_nd)
    y_vdd = f6 / 4
    for span in m.sources:
        c.via("Metal1", centre(span), y_vdd)
    c.hline("Metal2", centre(m.sources[0]), right - LINE / 2, y_vdd)
    ports["vdd_p"] = c.pin("Metal2", "vdd", right - 0.6, y_vdd - LINE / 2, right, y_vdd + LINE / 2)
    ntap = f6 + 0.6
    t6 = c.tap("ntap1", x6 + w6 - 1.93, ntap, 1.0, 1.0)     # 1.24 um inside the well's edge (NBL.a)
    c.box("Metal1", t6[0], bar[0], t6[2], t6[1] + 0.1)
    well_top = ntap + 1.0 + 0.24
    c.well("nd", x6 - 0.31, -0.31, x6 + w6 + 0.31, well_top)

    # Mpn (nd to vdd, gate hold) in the same well over M6d's gate bar, west of the ntap: its poly 0.19 um
    # over the bar's (Gat.b), its drain (east strip) down onto the bar (nd), its source (west strip) on a
    # Metal3 line down to M6d's vdd track; its gate's hold line runs east over the ntap to Mgd's gate
    a_n = bar[1] + 0.07 + 0.19 + 0.3                        # the bar's poly top, Gat.b, the gate's end cap
    mn = c.mos("pmos", mpn.w, mpn.l, mpn.ng, x6 + 0.5, a_n)
    assert a_n + mpn.finger + 0.31 <= well_top, "Mpn reaches the top of nd's well"
    assert mn.strips[-1][1] + 0.6 < t6[0], "Mpn reaches M6d's ntap"
    (n1_, n2_), (p1_, p2_) = mn.strips
    c.box("Metal1", p1_, bar[0], p2_, a_n + mpn.finger / 2)   # drain to M6d's gate bar (nd)
    x_pn = centre((n1_, n2_))
    c.stack("Metal1", "Metal3", x_pn, a_n + mpn.finger / 2)
    c.box("Metal1", x_pn - LINE / 2 - 0.1, a_n + mpn.finger / 2 - LINE / 2, x_pn, a_n + mpn.finger / 2 + LINE / 2)  # M1.d
    c.vline("Metal3", x_pn, y_vdd, a_n + mpn.finger / 2)
    c.via("Metal2", x_pn, y_vdd)
    y_hn = mn.bars[0][0] + 0.2

    # Mgd and Mgd0 over their ptap row
    t = c.tap("ptap1", x_gd, a_g - 0.85, x_end - x_gd, 0.5)
    gd = c.mos("nmos", mgd.w, mgd.l, mgd.ng, x_gd, a_g)
    gd0 = c.mos("nmos", mgd0.w, mgd0.l, mgd0.ng, x_gd0, a_g)
    (v1, v2), (d1, d2) = gd.strips
    (e1, e2), (s1, s2) = gd0.strips
    c.box("Metal1", d1, a_g + 0.2, e2, a_g + 0.5)            # gd: Mgd's drain to Mgd0's
    c.box("Metal1", s1, t[1], s2, a_g)                       # Mgd0's source to the tap row
    c.via("Metal1", centre((d1, d2)), y_gd)
    y_vbn = y_nd + 2.0
    c.via("Metal1", centre((v1, v2)), y_vbn)
    c.hline("Metal2", centre((v1, v2)), right - LINE / 2, y_vbn)
    ports["vbn_p"] = c.pin("Metal2", "vbn", right - 0.6, y_vbn - LINE / 2, right, y_vbn + LINE / 2)
    for dev, net in ((gd, "hold"), (gd0, "holdb"), (mn, None)):
        b1, _ = dev.bars[0]
        xb = centre(dev.gates[0])
        c.box("Metal1", xb - LINE / 2, b1, xb + LINE / 2, b1 + 0.4)   # M1.d
        c.via("Metal1", xb, b1 + 0.2)
        if net is None:
            break
        c.hline("Metal2", xb, right - LINE / 2, b1 + 0.2)
        ports[net + "_p"] = c.pin("Metal2", net, right - 0.6, b1 + 0.2 - LINE / 2, right, b1 + 0.2 + LINE / 2)
        if net == "hold":
            x_hold, y_hold = xb, b1 + 0.2
    # Mpn's gate: west from Mgd's hold via, above it, over the ntap
    c.vline("Metal2", x_hold, y_hold, y_hn)
    c.hline("Metal2", centre(mn.gates[0]), x_hold, y_hn)
    y_vss = (t[1] + t[3]) / 2
    c.via("Metal1", x_gd + 0.3, y_vss)
    # the p+ ring around nd's well and Mgd's group, its east side 0.4 um past Mgd0 (Act.b), on the tap row
    ring = (x6 - 0.31 - RING_OFF, -0.31 - RING_OFF, right + 0.1 + RING_BAND, well_top + RING_OFF)
    c.ring(*ring)
    c.box("Metal1", t[2] - 0.1, t[1], ring[2], t[3])
    ports["vss_p"] = c.pin("Metal2", "vss", x_gd, y_vss - LINE / 2, x_gd + 0.6, y_vss + LINE / 2)
    return ports, (centre((d1, d2)), y_gd), y_nd, right, well_top


# replica
def _replica(c, r, p):
    m6r, mzr, ma, mb, mft, mpu, mpr = (r[k] for k in ("m6r", "mzr", "ma", "mb", "mft", "mpu", "mpr"))
    ports = {}
    x0 = p.x0
    w_col = max(active_width(m6r.l, m6r.ng), active_width(mzr.l, mzr.ng))
    x_n1r = x0 + w_col + 1.1
    x_vrz = x_n1r + 1.0
    x_p = x_vrz + 0.8
    w_pr, w_pu = active_width(mpr.l, mpr.ng), active_width(mpu.l, mpu.ng)
    w_ab = max(active_width(ma.l, ma.ng), active_width(mb.l, mb.ng))
    x_sf = x0 + w_ab + 0.5
    x_ft = x0 + w_ab + 1.2
    w_ft = active_width(mft.l, mft.ng)
    x_hb = max(x_p + w_pr + 0.8 + w_pu, x_ft + w_ft) + 0.6
    right = x_hb + 0.8

    # Mzr beside Mz's middle row: vrz on the lower track, n1r on the upper, ntap above
    fz = mzr.finger
    a = p.az[len(p.az) // 2]
    m = c.mos("pmos", mzr.w, mzr.l, mzr.ng, x0, a)
    yx, yn = a + fz / 4, a + 3 * fz / 4
    for span in m.drains:
        c.via("Metal1", centre(span), yx)
    for span in m.sources:
        c.via("Metal1", centre(span), yn)
    c.hline("Metal2", x0 - 1.0 + LINE / 2, x_vrz, yx)
    c.via("Metal2", x_vrz, yx)
    ports["vrz"] = c.pin("Metal2", "vrz", x0 - 1.0, yx - LINE / 2, x0 - 0.4, yx + LINE / 2)
    c.hline("Metal2", centre(m.sources[0]), x_n1r, yn)
    c.via("Metal2", x_n1r, yn)
    gz = m.bars[0]
    c.box("Metal1", bar_span(m)[1] - 0.05, gz[0], x_vrz + LINE / 2, gz[1])
    c.stack("Metal1", "Metal3", x_vrz, gz[0] + LINE / 2)
    w_tap = max(1.0, active_width(mzr.l, mzr.ng))
    tap = c.tap("ntap1", x0, a + fz + 0.6, w_tap, 1.0)
    ytap = (tap[1] + tap[3]) / 2
    c.via("Metal1", tap[0] + 0.2, ytap)
    c.hline("Metal2", tap[0] + 0.2, x_vrz, ytap)
    c.via("Metal2", x_vrz, ytap)
    # Mzr's well on vrz, its own gate and drain, as Mz's
    c.well("vrz", x0 - 0.31, a - 0.31, x0 + w_tap + 0.31, tap[3] + 0.27)
    # its p+ ring, joined on Metal2 to the ring around M6 and Mz; its east side halfway between the vrz and
    # run trunks (x_vrz, x_hb), on a Metal3 column (x_ring) down to the vss line under the sinks
    x_ring = (x_vrz + x_hb) / 2
    ring = (x0 - 0.31 - RING_OFF, a - 0.31 - RING_OFF, x_ring + RING_BAND / 2, tap[3] + 0.27 + RING_OFF)
    c.ring(*ring)
    y_link = ring[1] + RING_BAND / 2
    x_core = (p.ring[3][0] + p.ring[3][2]) / 2
    assert p.ring[3][1] < y_link - LINE / 2 < y_link + LINE / 2 < p.ring[3][3] and p.ring[3][2] + 0.3 < ring[0], \
        "the rings' link misses"
    for x in (x_core, ring[0] + RING_BAND / 2):
        c.via("Metal1", x, y_link)
    c.hline("Metal2", x_core, ring[0] + RING_BAND / 2, y_link)
    c.stack("Metal1", "Metal3", x_ring, y_link)

    # vdd well: M6r (diode), Mpr and Mpu, ntap row along the bottom
    f6 = m6r.finger
    y6 = p.y6
    c.well("vdd", x0 - 0.31, p.yw, x_p + w_pr + 0.8 + w_pu + 0.31, p.well_top)
    ntap = c.tap("ntap1", x0, p.yw + 0.24, x_p + w_pr + 0.8 + w_pu - x0, 1.0)
    m = c.mos("pmos", m6r.w, m6r.l, m6r.ng, x0, y6)
    for x1, x2 in m.sources:
        c.box("Metal1", x1, ntap[1], x2, y6)
    tracks = max(1, round(f6 / 6))
    for k in range(tracks):
        yd = y6 + f6 * (k + 0.5) / tracks
        for span in m.drains:
            c.via("Metal1", centre(span), yd)
        c.hline("Metal2", centre(m.drains[0]), x_n1r, yd)
        c.via("Metal2", x_n1r, yd)
    g6 = m.bars[0]
    c.box("Metal1", bar_span(m)[1] - 0.05, g6[0], x_n1r + LINE / 2, g6[1])
    c.stack("Metal1", "Metal3", x_n1r, g6[0] + LINE / 2)
    top_p = y6 + f6 / 2 + 1.0
    pulls = []
    for dev, x, net in ((mpr, x_p, "n1r"), (mpu, x_p + w_pr + 0.8, "vrz")):
        ya = top_p - dev.finger
        m = c.mos("pmos", dev.w, dev.l, dev.ng, x, ya)
        pulls.append(m)
        for x1, x2 in m.sources:
            c.box("Metal1", x1, ntap[1], x2, ya)
        if net == "n1r":
            yd = ya + dev.finger / 2
            for span in m.drains:
                c.via("Metal1", centre(span), yd)
            c.hline("Metal2", x_n1r, centre(m.drains[-1]), yd)
            c.via("Metal2", x_n1r, yd)
        else:
            # below the Activ, clear of Mpr's n1r line
            yd = ya - 0.6
            for span in m.drains:
                c.box("Metal1", span[0], yd, span[1], ya)
                c.via("Metal1", centre(span), yd)
            c.hline("Metal2", x_vrz, centre(m.drains[-1]), yd)
            c.via("Metal2", x_vrz, yd)
    gp = pulls[0].bars[0]
    c.box("Metal1", bar_span(pulls[0])[0], gp[0], x_hb + LINE / 2, gp[1])
    c.stack("Metal1", "Metal3", x_hb, gp[0] + LINE / 2)
    yv = (ntap[1] + ntap[3]) / 2
    c.via("Metal1", ntap[2] - 0.2, yv)
    c.hline("Metal2", ntap[2] - 0.2, right - LINE / 2, yv)
    ports["vdd"] = c.pin("Metal2", "vdd", right - 0.6, yv - LINE / 2, right, yv + LINE / 2)

    # sinks: Ma and Mb (sf on the lower track), the footer Mft, a ptap row under Ma and Mft
    ya = p.a7[0]
    yb = ya + ma.finger + 0.9
    tap = c.tap("ptap1", x0, p.tap7[0], x_ft + w_ft - x0, 0.5)
    sinks = []
    for dev, y, net, x_net in ((ma, ya, "n1r", x_n1r), (mb, yb, "vrz", x_vrz)):
        m = c.mos("nmos", dev.w, dev.l, dev.ng, x0, y)
        sinks.append(m)
        ys, yd = y + dev.finger / 4, y + 3 * dev.finger / 4
        for span in m.sources:
            c.via("Metal1", centre(span), ys)
        for span in m.drains:
            c.via("Metal1", centre(span), yd)
        c.hline("Metal2", centre(m.sources[0]), x_sf, ys)
        c.via("Metal2", x_sf, ys)
        c.hline("Metal2", min(centre(m.drains[0]), x_net), max(centre(m.drains[-1]), x_net), yd)
        c.via("Metal2", x_net, yd)
        c.box("Metal1", bar_span(m)[1] - 0.05, m.bars[0][0], x0 + w_ab + 0.51, m.bars[0][1])
    vbn_strap = (x0 + w_ab + 0.25, x0 + w_ab + 0.51)
    c.box("Metal1", vbn_strap[0], sinks[0].bars[0][0], vbn_strap[1], sinks[1].bars[0][1])
    yg = sinks[1].bars[0][0] + LINE / 2
    c.via("Metal1", centre(vbn_strap), yg)
    c.hline("Metal2", centre(vbn_strap), right - LINE / 2, yg)
    ports["vbn"] = c.pin("Metal2", "vbn", right - 0.6, yg - LINE / 2, right, yg + LINE / 2)
    m = c.mos("nmos", mft.w, mft.l, mft.ng, x_ft, ya)
    for x1, x2 in m.sources:
        c.box("Metal1", x1, tap[1], x2, ya)
    y_sf = yb + mb.finger / 4
    if not ya + 0.3 < y_sf < ya + mft.finger - 0.3:
        y_sf = ya + mft.finger / 2
    for span in m.drains:
        c.via("Metal1", centre(span), y_sf)
    c.hline("Metal2", x_sf, centre(m.drains[-1]), y_sf)
    c.via("Metal2", x_sf, y_sf)
    gf = m.bars[0]
    c.box("Metal1", bar_span(m)[1] - 0.05, gf[0], x_hb + LINE / 2, gf[1])
    c.stack("Metal1", "Metal3", x_hb, gf[0] + LINE / 2)
    c.hline("Metal2", x_hb, right - LINE / 2, gf[0] + LINE / 2)
    ports["run"] = c.pin("Metal2", "run", right - 0.6, gf[0], right, gf[0] + LINE)
    # the via's pad is taller than the tap's Metal1: on a tab past the strips
    yv = (tap[1] + tap[3]) / 2
    c.box("Metal1", tap[2] - 0.1, tap[1], tap[2] + 0.8, tap[3])
    c.via("Metal1", tap[2] + 0.55, yv)
    c.hline("Metal2", tap[2] + 0.55, right - LINE / 2, yv)
    ports["vss"] = c.pin("Metal2", "vss", right - 0.6, yv - LINE / 2, right, yv + LINE / 2)

    # trunks
    c.vline("Metal3", x_n1r, ya + 3 * ma.finger / 4, yn)
    c.vline("Metal3", x_vrz, yb + 3 * mb.finger / 4, ytap)
    c.vline("Metal3", x_sf, ya + ma.finger / 4, max(yb + mb.finger / 4, y_sf))
    c.vline("Metal3", x_hb, gf[0] + LINE / 2, gp[0] + LINE / 2)
    assert x_vrz + 1.5 < x_ring < x_hb - 1.0 and x_ring > tap[2] + 0.55, "the ring's vss column"
    c.vline("Metal3", x_ring, yv, y_link)
    c.via("Metal2", x_ring, yv)
    return ports


def draw(d, preset=None):
    """Draws stage2 (with n1's preset devices where `preset` says, in stage2's coordinates: the sink's nd
    east column at x_col, its run line at y_run, its vss at y_vss; the diode group's east edge at x_east) and
    replica; returns the cells, their ports, replica's origin in stage2 and the preset's extent
    (sink's x1, y1, diode group's x1, x2, top)."""
    preset = preset or {"x_col": -42.78, "y_run": -2.8, "y_vss": -5.5, "x_east": -11.9}
    stage2, replica = d.cell("stage2"), d.cell("replica")
    sizes = subcircuit("stage2")
    ports2, p = _stage2(Canvas(d, stage2), sizes, d)

    # the sink: placed so that its east column is at x_col and its run line at y_run
    x_col0, y_run0 = _sink_plan(sizes)
    sx, sy = round(preset["x_col"] - x_col0, 3), round(preset["y_run"] - y_run0, 3)
    ports_s, (xg, yg), (xn, yn), _ = _preset_sink(Canvas(d, stage2, -sx, -sy), sizes, preset["y_vss"] - sy)
    ports2.update(ports_s)
    # the diode group: its nd line level with the sink's
    dx, dy = round(preset["x_east"] - _diode_plan(sizes), 3), round(sy + yn - 3 * sizes["m6d"].finger / 4, 3)
    ports_d, (xg2, yg2), _, right, top = _preset_diode(Canvas(d, stage2, -dx, -dy), sizes)
    ports2.update(ports_d)
    assert abs(sy + yg - (dy + yg2)) < 1e-6, "gd's line bends"
    assert dx + right < X_ND - 0.5, "the preset's devices reach nd's column"
    c = Canvas(d, stage2)
    # gd: from the sink's gate column to Mgd's drain; nd: from the sink's drain column over M6d's drains to
    # nd's column and up to the holds' nd bus
    c.hline("Metal2", sx + xg, dx + xg2, sy + yg)
    c.hline("Metal2", sx + xn, X_ND, sy + yn)
    c.via("Metal2", X_ND, sy + yn)
    c.vline("Metal3", X_ND, sy + yn, p.y_nd)
    p.preset = (sx, sy, dx, dx + right, dy + top)
    p.x0 = p.xr + 0.31 + CELL_GAP + 0.31
    rdx = round(p.x0 - 1.0, 3)
    ports_r = _replica(Canvas(d, replica, rdx), subcircuit("replica"), p)
    return {"stage2": stage2, "replica": replica}, {"stage2": ports2, "replica": ports_r}, (rdx, 0.0), p.preset


if __name__ == "__main__":
    d = Drawing()
    cells, ports, (dx, dy), _ = draw(d)
    pair = d.cell("stage2_replica")
    d.place(pair, cells["stage2"], 0, 0)
    d.place(pair, cells["replica"], dx, dy)
    for name, cell in list(cells.items()) + [("stage2_replica", pair)]:
        trial(d, cell, ports.get(name, {}), str(ROOT / "build" / "trial_stage2"))
    print("offset", (dx, dy))

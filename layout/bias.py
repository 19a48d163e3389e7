"""Cell bias: the constant-gm core, its start-up, power-down switches, ready detector and hold logic
(spice/bias.sp), drawn flat from the kit's PCells."""
# Floorplan, south to north: the logic NMOS row and the logic PMOS row (one vdd well), their gates facing
# each other across one channel; the analog NMOS row (mn1/mn2 and md4 between dummies, y's inverter NMOS,
# the start-up's NMOS and the power-down switches of vbnc, x and ibn); the PMOS row on vbp (mp2 in its well
# on s2; mp1, mp3, y's inverter PMOS and the pull-ups of y and vbp in a vdd well; md2 in its well on sd;
# dummies at each well's ends: the three wells keep NW.b1 apart, so mp2 and md2 flank mp1/mp3
# symmetrically instead of sharing one row of fingers); and the rppd array: Rs and Rd as 5 and 8 equal
# units in series, Rd's halves either side of Rs, a dummy at each end.
#
# Wiring: every device terminal rises (or falls) on Metal3 from a Via1/Via2 stack on its Metal1 strip or
# gate bar into the channel beside its row; each channel carries a Metal2 track a net (left-edge packing,
# vertical constraints where two Metal3 drops meet); a net in two channels joins its tracks on a Metal3
# spine east of the rows. The analog NMOS and the PMOS on vbp drop their gates and drains into the one
# channel between them, so that vbp, vbnc, y and ibn each stay in it, x in the channel under it, none of
# them beside hold or run (the extracted start-up, benches/bias_start.sp, rests on their capacitance:
# doc/design-notes.md). Ports: ibn, hold and run on the east edge (towards tia_core's ibn diode), pd on
# the west edge, vdd and vss at the north and south ends of their spines.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import klayout.db as db  # noqa: E402
import wells  # noqa: E402
from kit import Drawing, read_subcircuit, snap, spans  # noqa: E402

CELL = "bias"
SCHEMATIC = os.path.join(ROOT, "spice", CELL + ".sp")
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")

LINE = 0.29          # Metal2 tracks, Metal3 drops and spines: a 0.19 cut with 0.05 around
PITCH = 0.50         # tracks and drops: LINE + Mn.b (0.21)
SPINE_PITCH = 1.20   # spines run 20 to 40 um side by side: 0.9 um apart, not 0.3, halves their coupling
# quiet nets: each its own clearance either side of its spine, and no two on neighbouring tracks side by
# side. x is pulled up by 0.3 uA only (mst3); y is the detector's current-mode node, whose coupling to yb
# its inverter doubles; vbp and vbnc move apart as the core starts
QUIET = {"x": 2.0, "y": 2.0, "vbp": 2.0, "vbnc": 2.0}
LONG_PAD = 0.50      # Metal2 pad at a pin: 0.29 x 0.50 (Mn.d 0.144 um2)
GAP = 0.60           # between devices of a row
DUMMY_GAP = 0.50     # dummy to its device
WELL_ENC = 0.31      # NW.c
WELL_GAP = 2.00      # between wells on different nets (NW.b1 1.8)
X0 = 1.0             # rows start here; pd's port track runs on to x = 0
TAP_W = 0.60         # ptap1 in a row
UNITS = {"xrs": 5, "xrd": 8}   # rppd units in series: Rd/Rs = 1.6 (spice/bias.sp)
RES_GAP = 0.30       # between rppd bodies (feedback.py's)


# ---- Schematic ---------------------------------------------------------------------------------------

def devices(path=None):
    """{instance: Instance} of the bias's x lines."""
    _, instances = read_subcircuit(path or SCHEMATIC, CELL)
    return {x.name: x for x in instances}


# ---- Row items ---------------------------------------------------------------------------------------

class Item:
    """A thing placed in a row: its width, its Activ height and the pins it offers once placed."""
    gap_after = GAP
    name = ""

    def place(self, d, cell, x, y, gate_side):
        raise NotImplementedError


class Mos(Item):
    """A MOS PCell (or a dummy finger) with its strips' nets from the left and its gate's net. `side`
    puts its gate bar on a side of its own (else the row's); `up`, a set of nets, drops those strips north
    and the rest south (else every strip drops away from the bar). A strip that drops past the bar keeps
    its landing inside the Activ, 0.20 um from the bar."""

    def __init__(self, d, kind, w, l, ng, strip_nets, gate_net, name="", side=None, up=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.strip_nets, self.gate_net, self.name = strip_nets, gate_net, name
        self.side, self.up = side, up
        variant = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = variant.dbbox_per_layer(d.index["Activ"])
        self.width, self.height = round(activ.width(), 3), round(activ.height(), 3)
        assert len(spans(d.layout, variant, d.index["Metal1"])) == ng + 1, f"{name}: strips"

    def place(self, d, cell, x, y, gate_side):
        gate_side = self.side or gate_side
        m = d.mos(cell, self.kind, self.w, self.l, self.ng, x, y, gate=gate_side)
        (b1, b2), = m.bars
        if self.height > self.w / self.ng + 1e-6:
            # a finger under 0.3 um: its poly ends short of the strap beyond the 0.3 um Activ; bridge it
            for g1, g2 in m.gates:
                if gate_side == "top":
                    d.box(cell, "GatPoly", g1, y + self.height - 0.05, g2, b1 - 0.05)
                else:
                    d.box(cell, "GatPoly", g1, b2 + 0.05, g2, y + 0.05)
        pins = []
        if gate_side == "top":
            yg, gdir = b1 + 0.145, 1
        else:
            yg, gdir = b2 - 0.145, -1
        for (s1, s2), net in zip(m.strips, self.strip_nets):
            direction = -gdir if self.up is None else (1 if net in self.up else -1)
            ys = y + 0.145 if direction == -1 else y + self.height - 0.145
            pins.append(Pin(net, snap((s1 + s2) / 2), snap(ys), direction, inner=direction == gdir))
        # gate: a pin at any point along the poly strap (the bar is extended to it)
        centres = [(g1 + g2) / 2 for g1, g2 in m.gates]
        lo, hi = m.gates[0][0] + 0.30, m.gates[-1][1] - 0.30   # clear of the strips' pads
        pins.append(Pin(self.gate_net, snap(centres[0]), snap(yg), gdir,
                        gate=(cell, snap(lo), snap(hi), b1, b2, centres)))
        return pins


class Tap(Item):
    def __init__(self, kind, net, w, h, direction=None):
        self.kind, self.net, self.width, self.height = kind, net, w, h
        self.direction = direction

    def place(self, d, cell, x, y, gate_side):
        m1 = d.tap(cell, self.kind, x, y, self.width, self.height)
        cx = snap((m1[0] + m1[2]) / 2)
        direction = self.direction or (-1 if gate_side == "top" else 1)
        if direction == -1:
            return [Pin(self.net, cx, snap(y + 0.145), -1)]
        return [Pin(self.net, cx, snap(y + self.height - 0.145), 1)]


class Pin:
    """A Via1/Via2 stack on a strip, a tap or a gate bar, and the Metal3 drop from it towards its channel
    (direction +1 north, -1 south). A gate pin may slide along its bar (gate = its span)."""

    def __init__(self, net, x, y, direction, gate=None, inner=False):
        self.net, self.x, self.y, self.direction, self.gate = net, x, y, direction, gate
        self.inner = inner      # a strip landing that must stay inside its Activ (the bar lies beyond)
        self.channel = None

    def draw(self, d, cell, y_track):
        x, y = self.x, self.y
        if self.gate:
            _, lo, hi, b1, b2, centres = self.gate
            near = min(centres, key=lambda c: abs(c - x))
            if abs(near - x) > 1e-6:   # Metal1 along the strap from the nearest contact
                d.box(cell, "Metal1", min(near, x) - 0.13, b1, max(near, x) + 0.13, b2)
        # Metal1 pad 0.29 x 0.36 (M1.d 0.09 um2 on a narrow strip), grown away from the Activ
        grow_m1 = 0.0 if self.inner else 0.07
        d.box(cell, "Metal1", x - LINE / 2, y - LINE / 2 * self.direction, x + LINE / 2,
              y + (LINE / 2 + grow_m1) * self.direction)
        d.centred(cell, "Via1", x, y, 0.19, 0.19)
        grow = LONG_PAD - LINE
        d.box(cell, "Metal2", x - LINE / 2, y - LINE / 2 * self.direction, x + LINE / 2,
              y + (LINE / 2 + grow) * self.direction)
        d.centred(cell, "Via2", x, y, 0.19, 0.19)
        d.line(cell, "Metal3", (x, y), (x, y_track), LINE, extend=LINE / 2)


class ResistorArray(Item):
    """rppd units in columns, dummies at both ends on vss. `columns` is a list of (name, bottom net, top
    net); series joints (nets given as ('joint', k)) become Metal1 bars between neighbouring heads."""
    gap_after = GAP

    def __init__(self, d, w, l, columns):
        self.w, self.l, self.columns = w, l, columns
        self.variant = d.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
        self.pitch = w + RES_GAP
        self.width = round(len(columns) * self.pitch - RES_GAP + 0.8, 3)   # + room for the dummy ties
        self.height = l

    def place(self, d, cell, x, y, gate_side):
        x0 = x + 0.4
        heads = []
        region = db.Region(self.variant.begin_shapes_rec(d.index["Metal1"])).merged()
        boxes = sorted((p.bbox().to_dtype(d.layout.dbu) for p in region.each()), key=lambda b: b.bottom)
        low, high = boxes[0], boxes[-1]
        for i, column in enumerate(self.columns):
            cx = x0 + i * self.pitch
            d.place(cell, self.variant, cx, y)
            heads.append((low.moved(cx, y), high.moved(cx, y)))
        pins = []
        for side in (0, 1):
            for i, column in enumerate(self.columns):
                net = column[1 + side]
                head = heads[i][side]
                if isinstance(net, tuple):
                    if i + 1 < len(self.columns) and self.columns[i + 1][1 + side] == net:
                        d.box(cell, "Metal1", head.left, head.bottom, heads[i + 1][side].right, head.top)
                    continue
                if column[0] == "dummy" and side == 1:
                    continue
                cx = snap((head.left + head.right) / 2)
                if side == 0:
                    pins.append(Pin(net, cx, snap(head.bottom + 0.145), -1))
                else:
                    pins.append(Pin(net, cx, snap(head.top - 0.145), 1))
        # dummies: top head down to the bottom head beside the array
        for i, xs in ((0, x0 - 0.4), (len(self.columns) - 1, x0 + (len(self.columns) - 1) * self.pitch + 0.9)):
            low_head, high_head = heads[i]
            d.box(cell, "Metal1", min(xs - 0.1, low_head.left), low_head.bottom, max(xs + 0.1, low_head.right),
                  low_head.top)
            d.box(cell, "Metal1", min(xs - 0.1, high_head.left), high_head.bottom, max(xs + 0.1, high_head.right),
                  high_head.top)
            d.box(cell, "Metal1", xs - 0.1, low_head.bottom, xs + 0.1, high_head.top)
        self.heads = heads
        return pins


def resistor_columns(dev):
    """Rd's two halves either side of Rs, each a serpentine of units; dummies at both ends."""
    rs, rd = dev["xrs"], dev["xrd"]
    unit = rs.l / UNITS["xrs"]
    assert abs(rd.l / UNITS["xrd"] - unit) < 1e-6 and rs.w == rd.w, "Rs and Rd are not of one unit"
    assert rs.nodes[0] == rd.nodes[0] == "vdd" and rs.params.get("b") == rd.params.get("b") == "0"
    s2, sd = rs.nodes[1], rd.nodes[1]
    joints = iter(range(100))

    def serpentine(first, last, count, start_side):
        """(bottom, top) nets of `count` columns from `first` to `last`, joints alternating sides."""
        cols, node, side = [], first, start_side
        for k in range(count):
            end = last if k == count - 1 else ("joint", next(joints))
            cols.append((node, end) if side == 0 else (end, node))
            node, side = end, 1 - side
        return cols

    half = UNITS["xrd"] // 2
    # Rd: vdd (bottom) .. rdm (bottom), rdm (bottom) .. sd (bottom): even halves end on their own side
    left = serpentine("vdd", "rdm", half, 0)
    right = serpentine("rdm", sd, UNITS["xrd"] - half, 0)
    # Rs: s2 at the bottom, towards mp2; vdd at the top (odd count)
    middle = serpentine(s2, "vdd", UNITS["xrs"], 0)
    columns = [("dummy", "vss", "vss")]
    columns += [("xrd", b, t) for b, t in left] + [("xrs", b, t) for b, t in middle]
    columns += [("xrd", b, t) for b, t in right] + [("dummy", "vss", "vss")]
    return rs.w, unit, columns


# ---- Rows --------------------------------------------------------------------------------------------

def mos_item(d, dev, name, flip=False):
    """A schematic device as one PCell: strips S D S ... from the left (flip: D S D ...)."""
    x = dev[name]
    drain, gate, source = x.nodes[0], x.nodes[1], x.nodes[2]
    kind = "pmos" if "pmos" in x.model else "nmos"
    a, b = (drain, source) if flip else (source, drain)
    nets = [a if j % 2 == 0 else b for j in range(x.ng + 1)]
    return Mos(d, kind, x.w, x.l, x.ng, nets, gate, name)


def dummy(d, like, net):
    """One dummy finger of a device's size, every terminal on `net`."""
    return Mos(d, like.kind, round(like.w / like.ng, 3), like.l, 1, [net, net], net, "dummy")


def rows(d, dev):
    """The rows, south to north: (name, gate side, items, wells) where wells are (net, first item, last
    item) spans of items in one n-well."""
    m = lambda name, flip=False: mos_item(d, dev, name, flip)  # noqa: E731
    ptap = lambda: Tap("ptap1", "vss", TAP_W, 1.0, direction=1)  # noqa: E731

    # logic NMOS and PMOS, their gates facing each other across one channel in the same order of nets
    # (pd, pdb, yb, pdi), so that the drops from either side meet their own net's; the PMOS in one vdd well
    logic_n = [Tap("ptap1", "vss", 1.0, 1.0)] + [m(n) for n in ("xmi1n", "xmi2n", "xmh2n", "xmh1n", "xmrn")]
    logic_n += [Tap("ptap1", "vss", TAP_W, 1.0)]
    # the ties as tall as the row: the kit's ntap1 draws its own nBuLay, which must not jut out of the one
    # that the deck derives from a well over 3 um wide (NBL.a)
    logic_p = [m(n) for n in ("xmi1p", "xmi2p", "xmh2p", "xmh1p", "xmrp", "xmst3")]
    tall = max(item.height for item in logic_p)
    # a tie at each end (LU.a: P+ in the well within 20 um of a tie)
    logic_p = [Tap("ntap1", "vdd", 1.0, tall)] + logic_p + [Tap("ntap1", "vdd", 1.0, tall)]

    # analog NMOS, its terminals dropped north into the channel that it shares with the PMOS on vbp, so
    # that vbnc, ibn and y stay in that one channel, and x's south into the channel under it, which holds
    # mst3's drain (x is pulled up by 0.3 uA: each fF on it delays the start): mn1/mn2 side by side between
    # dummies, md4 between dummies, y's inverter, the start-up's sense and pull, the switches of vbnc and ibn
    # (gates south, on pdi) and of x (gate north)
    mn1, mn2, md4 = m("xmn1"), m("xmn2", flip=True), m("xmd4")
    every = {"vss", "vbp", "vbnc", "y", "ibn"}
    analog_n = [ptap(), dummy(d, mn1, "vss"), mn1, mn2, dummy(d, mn2, "vss"),
                ptap(), dummy(d, md4, "vss"), md4, dummy(d, md4, "vss")]
    for item in analog_n:
        if isinstance(item, Mos):
            item.up = every
    for name in ("xmpd2", "xmpd6"):
        switch = m(name)
        switch.side, switch.up = "bottom", every
        analog_n.append(switch)
    my1n, mst2, mpd3, mst1 = m("xmy1n"), m("xmst2"), m("xmpd3"), m("xmst1")
    my1n.up = mst2.up = mpd3.up = set()      # strips south, away from their gate bars
    mst1.side, mst1.up = "bottom", every      # gate (x) south; a 0.15 um finger's landings beyond the Activ
    analog_n += [my1n, mst2, mpd3, mst1, ptap()]
    # ties at both ends and in the middle: LU.b
    for a, b in zip(analog_n, analog_n[1:]):
        if "dummy" in (a.name, b.name) and isinstance(a, Mos) and isinstance(b, Mos):
            a.gap_after = DUMMY_GAP

    # PMOS on vbp: mp2 (well s2) | mp1, mp3 (well vdd) | md2 (well sd), each well with its tie and dummies;
    # gates and drains south, sources (s2, vdd, sd) north with the ties and the dummies, to the array. y's
    # inverter PMOS and the pull-ups of y and vbp share the vdd well, so that y and vbp stay in the channel
    # south, away from hold and run (hold's fall coupled 9.6 fF into vbp and kicked ibn 16 % at the release)
    mp1, mp2, mp3, md2 = m("xmp1"), m("xmp2"), m("xmp3"), m("xmd2")
    s2, sd = dev["xmp2"].nodes[2], dev["xmd2"].nodes[2]
    up = {s2, sd, "vdd"}
    my1p, mpd5, mpd1 = m("xmy1p"), m("xmpd5"), m("xmpd1")
    vbp_row = [Tap("ntap1", s2, 1.0, 1.0), dummy(d, mp2, s2), mp2, dummy(d, mp2, s2),
               Tap("ntap1", "vdd", 1.0, 1.0), dummy(d, mp1, "vdd"), mp1, mp3, dummy(d, mp3, "vdd"), my1p, mpd5,
               mpd1, dummy(d, md2, sd), md2, dummy(d, md2, sd), Tap("ntap1", sd, 1.0, 1.0)]
    for item in vbp_row:
        if isinstance(item, Mos):
            item.up = up
            if item.name == "dummy":
                item.side = "top"
    my1p.up = {"vdd", "yb"}                 # gate (y) south, strips north
    for pull_up in (mpd5, mpd1):
        pull_up.side, pull_up.up = "top", set()     # gate (pdb) north, strips (y or vbp, vdd) south
    for k in (1, 2, 5, 6, 7, 12, 13):
        vbp_row[k].gap_after = DUMMY_GAP
    vbp_row[3].gap_after = WELL_GAP + 2 * WELL_ENC
    vbp_row[11].gap_after = WELL_GAP + 2 * WELL_ENC
    w, unit, columns = resistor_columns(dev)
    array = [ResistorArray(d, w, unit, columns)]
    return [
        ("logic_n", "top", logic_n, []),
        ("logic_p", "bottom", logic_p, [("vdd", 0, len(logic_p) - 1)]),
        ("analog_n", "top", analog_n, []),
        ("vbp", "bottom", vbp_row, [(s2, 0, 3), ("vdd", 4, 11), (sd, 12, 15)]),
        ("array", "top", array, []),
    ]


# ---- Channels ----------------------------------------------------------------------------------------

def assign_tracks(channel_pins, spines, ports_east, port_west, x_east, x_west):
    """Left-edge track assignment in one channel. Returns ({net: track index from the top}, count), the
    top track first; a drop from the north (direction -1) ends above any track of another net whose drop
    from the south lies within PITCH of it."""
    nets = {}
    for p in channel_pins:
        nets.setdefault(p.net, []).append(p.x)
    intervals = {}
    for net, xs in nets.items():
        lo, hi = min(xs), max(xs)
        if net in spines:
            hi = max(hi, spines[net])
        if net in ports_east:
            hi = max(hi, x_east)
        if net == port_west:
            lo = min(lo, x_west)
        if hi - lo < LONG_PAD:
            hi = lo + LONG_PAD
        intervals[net] = (lo, hi)
    for p in channel_pins:
        for q in channel_pins:
            if p.direction == q.direction and p.net != q.net and abs(q.x - p.x) < PITCH - 1e-6:
                raise ValueError(f"drops of {p.net} and {q.net} at x {p.x} and {q.x} overlap")
    above = {net: set() for net in intervals}   # nets that must lie above this one
    for p in channel_pins:
        if p.direction != -1:
            continue
        for q in channel_pins:
            if q.direction == 1 and q.net != p.net and abs(q.x - p.x) < PITCH - 1e-6:
                above[q.net].add(p.net)
    track, placed, k = {}, set(), 0
    while len(placed) < len(intervals):
        ready = sorted((n for n in intervals if n not in placed and above[n] <= placed),
                       key=lambda n: intervals[n][0])
        if not ready:
            raise ValueError(f"cyclic drops in a channel among {sorted(set(intervals) - placed)}")
        end = None
        now = []
        for n in ready:
            lo, hi = intervals[n]
            # two quiet nets never on neighbouring tracks where they run side by side
            beside = [m for m in QUIET if track.get(m) == k - 1 and n in QUIET
                      and intervals[m][0] < hi and lo < intervals[m][1]]
            if beside:
                continue
            if end is None or lo - LINE / 2 >= end + 0.21 + LINE / 2:
                now.append(n)
                end = hi
        for n in now:
            track[n] = k
        placed |= set(now)
        k += 1
    return track, k, intervals


# ---- The cell ----------------------------------------------------------------------------------------

def draw(d: Drawing):
    dev = devices()
    cell = d.cell(CELL)
    layout = rows(d, dev)
    rows_x = []
    for name, side, items, _ in layout:
        xs, x = [], X0
        for item in items:
            xs.append(x)
            x = snap(x + item.width + item.gap_after)
        rows_x.append(xs)
    right = max(xs[-1] + items[-1].width for (_, _, items, _), xs in zip(layout, rows_x))
    x_spine0 = snap(right + 1.2)

    # pass 1: place each row at y = 0 in a scratch cell to learn its pins' x and channel
    def channel_of(r, pin):
        return r if pin.direction == -1 else r + 1

    def placed_pins(target, ys):
        pins = []
        for r, ((name, side, items, wells_), xs) in enumerate(zip(layout, rows_x)):
            for item, x in zip(items, xs):
                for p in item.place(d, target, x, ys[r], side):
                    p.channel = channel_of(r, p)
                    pins.append(p)
            for net, a, b in wells_ if target is cell else []:
                x1, x2 = xs[a] - WELL_ENC - 0.05, xs[b] + items[b].width + WELL_ENC + 0.05
                top = max(items[k].height for k in range(a, b + 1))
                d.well(cell, net, x1, ys[r] - WELL_ENC - 0.05, x2, ys[r] + top + WELL_ENC + 0.05)
                # one pSD over the well's PMOS (pSD.b between fingers of neighbouring devices)
                pmos = [k for k in range(a, b + 1) if isinstance(items[k], Mos)]
                if pmos:
                    x_end = xs[pmos[-1]] + items[pmos[-1]].width
                    d.box(cell, "pSD", xs[pmos[0]] - 0.18, ys[r] - 0.3, x_end + 0.18,
                          ys[r] + max(items[k].height for k in pmos) + 0.3)
        return pins

    scratch = d.cell("bias_scratch")
    pin_list = placed_pins(scratch, [0.0] * len(layout))
    d.layout.delete_cell(scratch.cell_index())

    # channels 0..len(rows): nets and spines
    n_channels = len(layout) + 1
    chan_nets = [set() for _ in range(n_channels)]
    for p in pin_list:
        chan_nets[p.channel].add(p.net)
    ports_east, port_west = ("ibn", "hold", "run"), "pd"
    spine_nets = sorted({n for n in set().union(*chan_nets) if sum(n in c for c in chan_nets) > 1}
                        | {"vdd", "vss"}, key=lambda n: (n not in ("vss", "vdd"), n))
    # the quiet nets' spines first (x nearest its devices at the rows' east ends)
    spine_nets.sort(key=lambda n: (n not in QUIET, list(QUIET).index(n) if n in QUIET else 0))
    spines, x = {}, x_spine0
    for n in spine_nets:
        x = snap(x + QUIET.get(n, 0.0))
        spines[n] = x
        x = snap(x + max(SPINE_PITCH, QUIET.get(n, 0.0)))
    x_east = snap(x + 0.4)
    x_west = 0.0
    # the port nets leave on their track in the lowest channel that holds them
    port_channel = {n: min(c for c in range(n_channels) if n in chan_nets[c]) for n in ports_east + (port_west,)}

    # gate pins slide along their bars off the drops of other nets in their channel
    for p in pin_list:
        if not p.gate:
            continue
        # another net's drop a pitch away; the same net's either as far or exactly in line
        others = [q.x for q in pin_list if q.channel == p.channel and q is not p
                  and (q.net != p.net or q.direction == p.direction)]
        same = {q.x for q in pin_list if q.channel == p.channel and q.net == p.net and q.direction != p.direction}
        _, lo, hi, _, _, centres = p.gate
        candidates = sorted({snap(c) for c in centres}
                            | {snap(lo + k * 0.1) for k in range(int((hi - lo) / 0.1) + 1)},
                            key=lambda v: abs(v - p.x))
        for v in sorted(same & set(candidates), key=lambda v: abs(v - p.x)) + candidates:
            if all(abs(v - o) >= PITCH for o in others) and all(abs(v - o) >= PITCH or v == o for o in same):
                p.x = v
                break

    # pass 2: tracks of each channel
    tracks = []
    for c in range(n_channels):
        pins = [p for p in pin_list if p.channel == c]
        east = tuple(n for n in ports_east if port_channel[n] == c)
        west = port_west if port_channel[port_west] == c else None
        tracks.append(assign_tracks(pins, {n: x for n, x in spines.items() if n in chan_nets[c]}, east, west,
                                    x_east, x_west))

    # heights: each row's extent about its y, each channel's tracks between
    def extent(r):
        name, side, items, wells_ = layout[r]
        top = max(i.height for i in items)
        if name == "array":
            return -0.43 - 0.21, top + 0.43 + 0.21
        well = WELL_ENC + 0.05 if wells_ else 0.0
        sides = {getattr(i, "side", None) or side for i in items if isinstance(i, Mos)}
        low = -0.70 if "bottom" in sides else -0.21 - well       # a gate pin's pads, or a strip's
        high = top + (0.70 if "top" in sides else max(0.21, well))
        return low, high

    y_rows, y_track = [], []
    cur = 0.0
    for c in range(n_channels):
        count = tracks[c][1]
        y_track.append([snap(cur + 0.21 + LINE / 2 + (count - 1 - k) * PITCH) for k in range(count)])
        gap = max(count * PITCH + 0.21, 1.0)
        if c < len(layout):
            low, high = extent(c)
            y_rows.append(snap(cur + gap - low))
            cur = y_rows[-1] + high
        else:
            y_top = snap(cur + gap)

    # pass 3: draw, the gate pins where pass 1 left them
    final = placed_pins(cell, y_rows)
    for p, q in zip(final, pin_list):
        assert (p.net, p.direction) == (q.net, q.direction)
        p.x = q.x
    pin_list = final
    track_y = {}
    for c in range(n_channels):
        index, _, intervals = tracks[c]
        for net, k in index.items():
            yt = y_track[c][k]
            track_y[c, net] = yt
            lo, hi = intervals[net]
            d.line(cell, "Metal2", (lo, yt), (hi, yt), LINE, extend=LINE / 2)
    # each drop's Via2 on its track; one net's drops closer than a pitch share one Via2 under a Metal3 bar
    landings = {}
    for p in pin_list:
        p.draw(d, cell, track_y[p.channel, p.net])
        landings.setdefault((p.channel, p.net), set()).add(p.x)
    for key, xs in landings.items():
        yt = track_y[key]
        xs = sorted(xs)
        group = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - group[-1] < PITCH - 1e-6:
                group.append(x)
                continue
            d.centred(cell, "Via2", group[0], yt, 0.19, 0.19)
            if len(group) > 1:
                d.box(cell, "Metal3", group[0] - LINE / 2, yt - LINE / 2, group[-1] + LINE / 2, yt + LINE / 2)
            group = [x]
    # spines
    y_bottom = 0.0
    for net, x in spines.items():
        ys = [yt for (c, n), yt in track_y.items() if n == net]
        lo, hi = min(ys), max(ys)
        if net == "vss":
            lo = y_bottom
        if net == "vdd":
            hi = y_top
        if net == "vss":
            d.line(cell, "Metal3", (x, lo), (x, hi + LINE / 2), LINE, extend=0)
        elif net == "vdd":
            d.line(cell, "Metal3", (x, lo - LINE / 2), (x, hi), LINE, extend=0)
        else:
            d.line(cell, "Metal3", (x, lo), (x, hi), LINE, extend=LINE / 2)
        for yt in ys:
            d.centred(cell, "Via2", x, yt, 0.19, 0.19)

    # ports
    h = LINE / 2
    ports = {}
    for net in ports_east:
        yt = track_y[port_channel[net], net]
        ports[net] = ("Metal2", snap(x_east - 0.6), snap(yt - h), snap(x_east + h), snap(yt + h))
    yt = track_y[port_channel[port_west], port_west]
    ports[port_west] = ("Metal2", snap(x_west - h), snap(yt - h), snap(x_west + 0.6), snap(yt + h))
    ports["vdd"] = ("Metal3", snap(spines["vdd"] - h), snap(y_top - 0.6), snap(spines["vdd"] + h), y_top)
    ports["vss"] = ("Metal3", snap(spines["vss"] - h), y_bottom, snap(spines["vss"] + h), snap(y_bottom + 0.6))
    for name, (metal, x1, y1, x2, y2) in ports.items():
        d.pin(cell, metal, name, x1, y1, x2, y2)

    # origin at the lower left corner
    box = cell.dbbox()
    left, bottom = box.left, box.bottom
    cell.transform(db.DTrans(-left, -bottom))
    ports = {name: (metal, round(x1 - left, 3), round(y1 - bottom, 3), round(x2 - left, 3), round(y2 - bottom, 3))
             for name, (metal, x1, y1, x2, y2) in ports.items()}
    return cell, ports


if __name__ == "__main__":
    drawing = Drawing()
    cell, pins = draw(drawing)
    drawing.write(cell, GDS)
    # the n-wells off vdd (mp2's on s2, md2's on sd), for the benches' well diodes (layout/wells.py)
    rows_ = wells.drawn_wells(drawing.layout, cell, drawing.index["NWell"], drawing.well_net_index, cell=CELL)
    wells.write(rows_, os.path.dirname(GDS), GDS, cell=CELL)
    box = cell.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um")
    for name, rect in pins.items():
        print(name, rect)
    for net, schematic, area, perimeter in rows_:
        print(f"well {net}: {area:.2f} um2, {perimeter:.2f} um")

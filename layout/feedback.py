"""Feedback network: the Rf array, its trim switches and gate resistors, and Cf."""
# Wiring: Metal1 device straps and resistor bars, Metal2 horizontal, Metal3 vertical, Metal5/TopMetal1 to Cf.

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import klayout.db as db  # noqa: E402
from kit import METALS, Drawing, read_subcircuit, trial  # noqa: E402

CELL = "feedback"
SCHEMATIC = os.path.join(ROOT, "spice", "feedback.sp")

# Placement, in um
RES_GAP = 0.30          # between rppd bodies: pSD and EXTBlock merge, poly 0.30 apart
RHIGH_PITCH = 0.80      # rhigh rows: implants merge
ROW_GAP = 0.56          # between the two rows of a switch: both rows' gate contacts coincide
TAP_GAP = 0.50          # switch Activ to its ntap1 Activ
WELL_GAP = 1.80         # NW.b1, n-wells on different nets
TRACK = 0.60            # Metal2 track pitch
BUS = 0.40              # Metal2 source and drain buses
LINE = 0.30             # Metal3 lines
V = 0.19                # Via1..Via4
TV = 0.42               # TopVia1


# Schematic

def chain(devices):
    """Rf from in to fb as groups (units, entry node, exit node): one series unit or a parallel set."""
    units = [r for r in devices if r.model == "rppd"]
    used, groups, node = set(), [], "in"
    while node != "fb":
        pending = [r for r in units if r.name not in used and node in r.nodes[:2]]
        ends = {r.nodes[1] if r.nodes[0] == node else r.nodes[0] for r in pending}
        if not pending or len(ends) != 1:
            raise ValueError(f"Rf is not a simple chain at {node}")
        after = ends.pop()
        groups.append((pending, node, after))
        used |= {r.name for r in pending}
        node = after
    return groups


# Small shapes

def _stack(d, cell, lower, upper, cx, cy, wx, wy):
    """Cuts from `lower` up to `upper` at one point, each metal with the same wx x wy pad."""
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        d.via(cell, metal, cx, cy, wx, wy)


def _metal1(d, variant, trans):
    """A placed PCell's Metal1 boxes, in um."""
    region = db.Region(variant.begin_shapes_rec(d.index["Metal1"])).merged()
    return [b.to_dtype(d.layout.dbu).transformed(trans) for b in (p.bbox() for p in region.each())]


# Blocks

def draw_resistors(d, cell, groups):
    """The rppd array, one column a unit, dummies at both ends; returns columns and node bars."""
    first = groups[0][0][0]
    w, l = first.um("w"), first.um("l")
    pitch = w + RES_GAP
    columns = [("dummy", "vss", "vss", None)]
    side = 0
    for units, entry, after in groups:
        for r in units:
            bottom, top = (entry, after) if side == 0 else (after, entry)
            columns.append((r.name, bottom, top, r))
        side = 1 - side
    columns.append(("dummy", "vss", "vss", None))
    heads = {}
    for i, (name, bottom, top, r) in enumerate(columns):
        params = (r or first).params
        variant = d.pcell("rppd", w=params["w"], l=params["l"], b=params.get("b", "0"))
        x = i * pitch
        d.place(cell, variant, x, 0.0)
        boxes = sorted(_metal1(d, variant, db.DCplxTrans(1.0, 0, False, x, 0.0)), key=lambda b: b.bottom)
        heads[i] = (boxes[0], boxes[-1])
    # bars: each node's heads on one side, joined on Metal1
    bars = {}
    for side in (0, 1):
        run = None
        for i, column in enumerate(columns + [("end", None, None, None)]):
            node = column[1 + side]
            if run and (node != run[0] or column[0] == "dummy" or columns[run[1]][0] == "dummy"):
                head1, head2 = heads[run[1]][side], heads[run[2]][side]
                d.box(cell, "Metal1", head1.left, head1.bottom, head2.right, head1.top)
                if columns[run[1]][0] != "dummy":
                    bars[run[0]] = (side, head1.left, head2.right, (head1.bottom + head1.top) / 2)
                run = None
            if node is None:
                break
            if run is None:
                run = [node, i, i]
            else:
                run[2] = i
    return columns, heads, bars, pitch, l


def draw_switch(d, cell, switch, x, yg):
    """A PMOS switch in two rows about a shared gate bar at yg, with its ntap1 on the right; the well
    and the outer strips are the body's node. Returns the Metal2 buses and the gate pad."""
    w, l, ng = switch.um("w"), switch.um("l"), int(switch.params.get("ng", "1"))
    finger = w / ng
    counts = [math.ceil(ng / 2), ng // 2]
    drain, gate, source, body = switch.nodes
    if body not in (drain, source):
        raise ValueError(f"{switch.name}: the well must be on one of its channel nodes")
    outer, inner = body, source if body == drain else drain
    rows = []
    for k, count in enumerate(counts):
        if count == 0:
            continue
        y = yg if k == 0 else yg - ROW_GAP - finger
        mos = d.mos(cell, "pmos", round(finger * count, 4), l, count, x, y, gate="bottom" if k == 0 else "top")
        # buses: the inner node's away from the gate, the outer node's beside it
        if k == 0:
            bus = {inner: y + finger - 0.40, outer: y + 0.50}
        else:
            bus = {inner: y + 0.40, outer: y + finger - 0.50}
        rows.append((mos, bus))
    right = max(mos.strips[-1][1] + 0.07 for mos, _ in rows)
    bottom = min(mos.y for mos, _ in rows)
    top = yg + finger
    # well tie
    tap_x = right + TAP_GAP
    tap = d.pcell("ntap1", w="1u", l=f"{round(top - bottom, 3)}u")
    d.place(cell, tap, tap_x, bottom)
    d.well(cell, body, x - 0.31, bottom - 0.31, tap_x + 1.24, top + 0.31)
    tap_centre = tap_x + 0.5
    # vias on the strips, one row per bus
    buses = {inner: [], outer: []}
    for mos, bus in rows:
        for i, (s1, s2) in enumerate(mos.strips):
            net = outer if i % 2 == 0 else inner
            cx, cy = (s1 + s2) / 2, bus[net]
            d.centred(cell, "Metal1", cx, cy, 0.29, 0.29)
            d.centred(cell, "Via1", cx, cy, V, V)
        for net, cy in bus.items():
            xs = [(s1 + s2) / 2 for i, (s1, s2) in enumerate(mos.strips) if (i % 2 == 0) == (net == outer)]
            buses[net].append((cy, min(xs), max(xs)))
    for cy, x1, x2 in buses[outer]:
        d.line(cell, "Metal2", (x1 - 0.15, cy), (tap_centre + 0.25, cy), BUS, extend=0)
        d.via(cell, "Metal1", tap_centre, cy, 0.29, BUS)
    # gate: the shared bar runs left to a via pad outside the fingers
    mos = rows[0][0]
    bar_y1, bar_y2 = mos.bars[0]
    gate_x = x - 0.525
    d.box(cell, "Metal1", x - 0.75, bar_y1, mos.gates[0][0], bar_y2)
    d.box(cell, "Metal1", x - 0.75, yg - 0.48, x - 0.30, yg - 0.08)
    d.centred(cell, "Via1", gate_x, yg - 0.28, V, V)
    d.centred(cell, "Metal2", gate_x, yg - 0.28, 0.45, 0.40)
    d.via(cell, "Metal2", gate_x, yg - 0.28, 0.45, 0.40)
    return {
        "inner": inner, "outer": outer, "gate": gate, "buses": buses, "tap": tap_centre,
        "gate_xy": (gate_x, yg - 0.28), "left": x, "bottom": bottom, "top": top,
        "well": (x - 0.31, tap_x + 1.24),
    }


# Nets and their tracks
#   in        first unit's bar, stacked to TopMetal1 (Cf's top plate); Metal3 up to the top edge
#   c4..c0    Metal2 buses on the switch strips, one Metal3 line up, a Metal2 jog under the array if needed
#   fb        as c4..c0, then Metal5 to Cf's bottom plate and Metal3 up to the top edge
#   gg4..gg0  Metal2 tracks under the switches, Metal3 to the rhigh ends
#   g4..g0    Metal2 from the rhigh ends to the left edge, g4 at the top
#   vss       ptap1 rows above the array and under the rhigh, Metal3 along the right edge
#   vdd       a Metal2 stub at the top edge, unconnected

def draw(d):
    ports_order, devices = read_subcircuit(SCHEMATIC, CELL)
    cell = d.cell(CELL)
    groups = chain(devices)
    switches = [s for s in devices if "pmos" in s.model]
    gates = {r.nodes[1]: r for r in devices if r.model == "rhigh"}
    gates.update({r.nodes[0]: r for r in devices if r.model == "rhigh"})
    cap = next(c for c in devices if c.model == "cap_cmim")

    # resistor array, body from y = 0
    columns, heads, bars, pitch, length = draw_resistors(d, cell, groups)
    array_right = len(columns) * pitch - RES_GAP
    top_y = heads[0][1].top
    bottom_y = heads[0][0].bottom

    # substrate tie row above the array; dummies tied to it at both ends
    tap_y = top_y + 0.58
    ptap = d.pcell("ptap1", w=f"{round(array_right + 1.2, 3)}u", l="0.5u")
    d.place(cell, ptap, -0.6, tap_y)
    for i, outside in ((0, -0.40), (len(columns) - 1, None)):
        head_bottom, head_top = heads[i]
        x = outside if outside is not None else head_bottom.right + 0.38
        d.box(cell, "Metal1", head_top.left, head_top.bottom, head_top.right, tap_y + 0.25)
        d.box(cell, "Metal1", min(x - 0.1, head_bottom.left), head_bottom.bottom,
              max(x + 0.1, head_bottom.right), head_bottom.top)
        d.line(cell, "Metal1", (x, head_bottom.bottom), (x, tap_y + 0.25), 0.2, extend=0)

    # switches in chain order, the last one's tie just right of the array
    channel = {n for s in switches for n in (s.nodes[0], s.nodes[2])}
    nodes = [n for n in [groups[0][1]] + [after for _, _, after in groups] if n in channel]
    order = []
    for a, b in zip(nodes, nodes[1:]):
        match = [s for s in switches if {s.nodes[0], s.nodes[2]} == {a, b}]
        if match:
            order.append(match[0])
    widths = []
    for s in order:
        ng = int(s.params.get("ng", "1"))
        widths.append(math.ceil(ng / 2) * (s.um("l") + 0.38) + 0.30)   # Activ of the wider row
    fingers = [s.um("w") / int(s.params.get("ng", "1")) for s in order]
    pitch_switch = TAP_GAP + 1.0 + 0.24 + WELL_GAP + 0.31
    span = sum(widths) + pitch_switch * (len(order) - 1) + TAP_GAP + 0.5
    x0 = array_right + 1.7 - span

    # chain nodes: each is one Metal3 line from the switches, jogging on Metal2 to its bar if needed
    lows = {}
    x = x0
    xs = []
    for s, width in zip(order, widths):
        xs.append(x)
        x += width + pitch_switch
    first_drain = order[0].nodes[0] if order[0].nodes[3] != order[0].nodes[0] else order[0].nodes[2]
    lows[first_drain] = x0 - 1.30
    for s, sx, width in zip(order, xs, widths):
        lows[s.nodes[3]] = sx + width + TAP_GAP + 0.5
    in_x = (bars["in"][1] + bars["in"][2]) / 2
    highs = {}
    for node, low in lows.items():
        side, b1, b2, by = bars[node]
        high = min(max(low, b1 + 0.3), b2 - 0.3)
        taken = [in_x] + [lows[n] for n in lows if n != node] + list(highs.values())
        for _ in range(20):
            if all(abs(high - t) >= 0.7 for t in taken):
                break
            high += 0.7 if high + 0.7 <= b2 - 0.3 else -0.7
        highs[node] = high
    tracks = {}
    for node in lows:
        if abs(lows[node] - highs[node]) > 1e-6:
            tracks[node] = bottom_y - 0.62 - TRACK * len(tracks)
    lowest = min(tracks.values(), default=bottom_y - 0.62)
    yg = lowest - 0.15 - 0.40 - 0.31 - max(fingers)

    drawn = [draw_switch(d, cell, s, sx, yg) for s, sx in zip(order, xs)]

    # chain node lines
    for node, low in lows.items():
        side, b1, b2, by = bars[node]
        ys = [cy for sw in drawn for net in ("inner", "outer") if sw[net] == node for cy, _, _ in sw["buses"][node]]
        for sw in drawn:
            if sw["inner"] == node:
                for cy, x1, x2 in sw["buses"][node]:
                    d.line(cell, "Metal2", (low - 0.25, cy), (x2 + 0.15, cy), BUS, extend=0)
            for cy, _, _ in sw["buses"].get(node, []):
                d.via(cell, "Metal2", low, cy, LINE, BUS)
        high = highs[node]
        upper = tracks.get(node, by)
        d.line(cell, "Metal3", (low, min(ys) - 0.2), (low, upper + 0.15), LINE, extend=0)
        if node in tracks:
            d.line(cell, "Metal2", (min(low, high) - 0.25, upper), (max(low, high) + 0.25, upper), 0.30, extend=0)
            d.via(cell, "Metal2", low, upper, LINE, 0.30)
            d.via(cell, "Metal2", high, upper, LINE, 0.30)
            d.line(cell, "Metal3", (high, upper - 0.15), (high, by + 0.15), LINE, extend=0)
        _stack(d, cell, "Metal1", "Metal3", high, by, 0.30, 0.50)

    # gate resistors below the switches, pins on the left edge (g4 at the top)
    switch_bottom = min(sw["bottom"] for sw in drawn) - 0.31
    gate_track = {}
    for k, sw in enumerate(drawn):
        gate_track[sw["gate"]] = switch_bottom - 0.50 - TRACK * k
    cap_w, cap_l = cap.um("w"), cap.um("l")
    cap_x = in_x - 0.31 - 0.60 - (cap_w + 0.6)
    left = cap_x - 0.6
    rhigh_top = switch_bottom - 0.50 - TRACK * len(drawn) - 0.60
    ports = {}
    for k, sw in enumerate(drawn):
        r = gates[sw["gate"]]
        pin = r.nodes[0] if r.nodes[1] == sw["gate"] else r.nodes[1]
        variant = d.pcell("rhigh", w=r.params["w"], l=r.params["l"], b=r.params.get("b", "0"))
        y = rhigh_top - RHIGH_PITCH * k - r.um("w")
        rx = left + 0.61
        trans = db.DCplxTrans(1.0, 270, False, rx, y + r.um("w"))
        d.place(cell, variant, rx, y + r.um("w"), rotation=270)
        head_left, head_right = sorted(_metal1(d, variant, trans), key=lambda b: b.left)
        cy = (head_left.bottom + head_left.top) / 2
        # pin side
        hx = (head_left.left + head_left.right) / 2
        d.centred(cell, "Via1", hx, cy, V, V)
        d.box(cell, "Metal2", left, cy - 0.20, hx + 0.25, cy + 0.20)
        d.pin(cell, "Metal2", pin, left, cy - 0.20, left + 0.6, cy + 0.20)
        ports[pin] = ("Metal2", left, cy - 0.20, left + 0.6, cy + 0.20)
        # gate side: a Metal1 stub, staggered so that the lines up do not meet
        sx = head_right.right + 0.40 + 0.70 * k
        d.box(cell, "Metal1", head_right.left, head_right.bottom, sx + 0.15, head_right.top)
        _stack(d, cell, "Metal1", "Metal3", sx, cy, 0.34, 0.46)
        ty = gate_track[sw["gate"]]
        d.line(cell, "Metal3", (sx, cy), (sx, ty + 0.15), LINE, extend=0)
        gx, gy = sw["gate_xy"]
        d.line(cell, "Metal2", (min(gx, sx) - 0.25, ty), (max(gx, sx) + 0.25, ty), 0.30, extend=0)
        d.via(cell, "Metal2", sx, ty, LINE, 0.30)
        d.via(cell, "Metal2", gx, ty, LINE, 0.30)
        d.line(cell, "Metal3", (gx, gy + 0.2), (gx, ty - 0.15), LINE, extend=0)
    low_tap_y = y - 0.70 - 0.50

    # Cf: top plate on in, bottom plate on fb
    top_net, bottom_net = cap.nodes[:2]
    cap_cell = d.pcell("cmim", w=cap.params["w"], l=cap.params["l"])
    in_y = bars["in"][3]
    cell_top = tap_y + 0.53
    cap_y = cell_top - cap_l - 0.6
    d.place(cell, cap_cell, cap_x, cap_y)
    _stack(d, cell, "Metal1", "Metal5", in_x, in_y, 0.30, 0.50)
    d.centred(cell, "Metal5", in_x, in_y, 0.62, 0.62)
    d.centred(cell, "TopVia1", in_x, in_y, TV, TV)
    d.box(cell, "TopMetal1", cap_x + cap_w - 0.5, in_y - 0.82, in_x + 0.82, in_y + 0.82)
    # fb: Metal5 from the bottom plate to the fb line right of the array
    fb_x = lows[bottom_net]
    fb_y = min(in_y - 1.4, (bottom_y + lowest) / 2)
    d.line(cell, "Metal5", (cap_x + cap_w, fb_y), (fb_x + 0.31, fb_y), 0.50, extend=0)
    _stack(d, cell, "Metal3", "Metal5", fb_x, fb_y, 0.50, 0.50)
    # second substrate tie row below the gate resistors, joined to the first along the right edge
    tie_x = fb_x + 1.0
    ptap = d.pcell("ptap1", w=f"{round(tie_x + 0.4 - left, 3)}u", l="0.5u")
    d.place(cell, ptap, left, low_tap_y)
    d.via(cell, "Metal1", array_right + 0.3, tap_y + 0.25, 0.30, 0.26)
    d.line(cell, "Metal2", (array_right + 0.15, tap_y + 0.25), (tie_x + 0.15, tap_y + 0.25), 0.30, extend=0)
    d.via(cell, "Metal2", tie_x, tap_y + 0.25, LINE, 0.30)
    d.line(cell, "Metal3", (tie_x, low_tap_y + 0.1), (tie_x, tap_y + 0.4), LINE, extend=0)
    _stack(d, cell, "Metal1", "Metal3", tie_x, low_tap_y + 0.25, 0.30, 0.50)
    # ports at the top edge
    d.line(cell, "Metal3", (in_x, in_y), (in_x, cell_top), 0.40, extend=0)
    d.line(cell, "Metal3", (fb_x, min(fb_y, tracks.get(bottom_net, fb_y))), (fb_x, cell_top), LINE, extend=0)
    for net, layer, x1, x2 in ((top_net, "Metal3", in_x - 0.2, in_x + 0.2),
                               (bottom_net, "Metal3", fb_x - 0.15, fb_x + 0.15),
                               ("vss", "Metal2", 6.0, 8.0),
                               ("vdd", "Metal2", 9.0, 10.0)):
        y1 = cell_top - 0.6
        if net == "vss":
            for vx in (6.3, 7.0, 7.7):
                d.centred(cell, "Via1", vx, tap_y + 0.25, V, V)
            y1 = tap_y + 0.05
        d.pin(cell, layer, net, x1, y1, x2, cell_top)
        ports[net] = (layer, x1, y1, x2, cell_top)
    missing = set(ports_order) - set(ports)
    if missing:
        raise ValueError(f"ports not drawn: {sorted(missing)}")
    return cell, {p: ports[p] for p in ports_order}


if __name__ == "__main__":
    drawing = Drawing()
    trial(drawing, *draw(drawing), os.path.join(ROOT, "build", "trial_feedback"))

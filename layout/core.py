"""Cell tia_core: stage1, stage2 and its replica, the feedback network, the bias diode xmbn and holdb's
inverter xmhbn/xmhbp."""
# Metal: regions inside their cells; between them Metal2 horizontal, Metal3 vertical; Metal1 at xmbn and
# the inverter only.
#
# Floorplan (global um): feedback at the origin along the south; stage2 over its east half with the
# replica beside it; stage1 to the north-west, placed so that its n1 port faces stage2's (n1 enters stage2
# on its west edge at the height of M6's gate bar: one straight Metal2 line). A south channel (between
# feedback and stage2) carries the trunks to the replica and M7f's gate; a west channel (between stage1 and
# stage2) carries the columns down to stage2's west ports, with xmbn beside stage2's vbn port. hold, holdb,
# run and vref leave stage1 on its north edge onto tracks over it, with holdb's inverter between stage1 and
# the tracks. n1's preset devices (drawn in stage2's cell) in two groups: the diode M6d with Mgd and Mgd0
# under stage1 at the west channel (the nearest free place to M6), fed from its columns on their east edge
# (vbn's branch to Mgd 8 um long); the sink M7d (80 units) and its footer M7df in the strip west of the
# `in` column, on the south run and vss trunks extended west to it; nd and gd cross between them on two
# Metal2 lines and nd rises in the channel to the holds' bus, so that its wiring stays off n1 (Mh5, at n1's
# entry, is its only device on n1). Room is left in the west channel north of the n1 line, in stage1 over
# its mirror and in the strip north of the sink.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import feedback  # noqa: E402
import stage1  # noqa: E402
import stage2  # noqa: E402
import wells  # noqa: E402
from kit import METALS, Drawing, read_subcircuit, snap  # noqa: E402

CELL = "tia_core"
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", CELL + ".png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

LINE = 0.29          # signal lines: a 0.19 cut with 0.05 around
SUPPLY = 0.60        # vdd and vss trunks and columns

# Placement: region origins (global um). stage1's y is set so that its n1 port faces stage2's (one straight
# Metal2 line); the replica keeps stage2's offset
PLACEMENT = {
    "feedback": (0.0, 0.0),
    "stage2": (44.1, 12.0),
    "stage1": (4.4, None),
}
# n1's preset devices (drawn in stage2's cell): the sink in the strip west of the `in` column, its east
# column (sd) at X_SINK_COL (1.7 um off `in`) and its run line on the south run trunk, extended west to it
# as the vss trunk is; the diode group under stage1, its east edge at X_DIODE, beside the west channel
X_SINK_COL = 1.32
X_DIODE = 32.2

# Tracks (global um)
X_IN = 3.3               # in: Metal3 from stage1's inn down to feedback's in
WEST = {"vdd": 33.0, "vref": 34.2, "hold": 35.2, "holdb": 36.2, "run": 37.2, "vbn": 38.2, "vss": 43.0}
EAST = ("vss", "vbn", "run", "vdd")   # Metal3 beside the replica, west to east, 1 um apart
EAST_GAP = 0.92          # the replica's east edge to the first
SOUTH = {"vss": 6.5, "vdd": 8.0, "run": 9.2, "vbn": 10.2}      # Metal2 trunks over feedback
NORTH = ("vref", "hold", "holdb", "run", "vdd")                 # Metal2 over stage1, bottom up
NORTH_PITCH = 1.0
Y_VBN_GAP = 1.5          # vbn: Metal2 this far under stage1, from its south port to its column

# xmbn: its Activ's lower left (y under stage2's vbn port, its drain between stage2's vdd and vref lines),
# and a ptap1 below it
XMBN = (39.4, 3.86)
XMBN_SIZE = {"w": 2.0, "l": 1.0, "ng": 1}   # as in spice/tia_core.sp
TAP_GAP = 0.60           # ptap1 Activ to the diode's Activ

# holdb's inverter xmhbn/xmhbp (spice/tia_core.sp), north of stage1: x of its NMOS from stage1's west edge
X_INV = 12.0
INV_GAP = 2.3            # stage1's north edge to the inverter's Activ (its n-well 0.31 clear of the ptap row)


# Wires and vias
def route(d, cell, points, width=LINE, ends=(None, None)):
    """A Manhattan path: horizontal runs on Metal2, vertical on Metal3, a Via2 at each bend. `ends` names
    the metal under each end (a port or another line); a via joins it where it differs."""
    layers = []
    for a, b in zip(points, points[1:]):
        layers.append("Metal2" if abs(a[1] - b[1]) < 1e-6 else "Metal3")
        d.line(cell, layers[-1], a, b, width)
    for i in range(1, len(points) - 1):
        if layers[i - 1] != layers[i]:
            d.stack(cell, "Metal2", "Metal3", *points[i])
    for end, point, layer in ((ends[0], points[0], layers[0]), (ends[1], points[-1], layers[-1])):
        if end and end != layer:
            pair = sorted((end, layer), key=METALS.index)
            d.stack(cell, pair[0], pair[1], *point)


# Ports in global um
class Ports:
    def __init__(self):
        self.table = {}

    def add(self, region, ports, dx, dy):
        for name, (metal, x1, y1, x2, y2) in ports.items():
            self.table[region, name] = (metal, snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))

    def rect(self, region, name):
        return self.table[region, name]

    def centre(self, region, name):
        _, x1, y1, x2, y2 = self.table[region, name]
        return snap((x1 + x2) / 2), snap((y1 + y2) / 2)


# The bias diode
def bias_diode(d, cell, y_vbn2):
    """xmbn: an NMOS diode (gate bar on top, joined to its drain) over a ptap1 tied to its source.
    Returns the Metal2 points of its drain (vbn) and of its tap (vss)."""
    x, y = XMBN[0], snap(y_vbn2 - XMBN[1])
    m = d.mos(cell, "nmos", XMBN_SIZE["w"], XMBN_SIZE["l"], XMBN_SIZE["ng"], x, y, gate="top")
    (s1, s2), (_, d2) = m.sources[0], m.drains[0]
    bar = m.bars[0]
    gate_x = (m.gates[0][0] + m.gates[0][1]) / 2
    top = y + m.finger
    # drain to gate bar, with a Via1 landing above the bar
    d.box(cell, "Metal1", snap(gate_x - 0.13), top, d2, snap(bar[1] + 0.30))
    d.vias(cell, "Metal1", "Metal2", snap(d2 - 0.60), snap(bar[1] - 0.10), d2, snap(bar[1] + 0.30))
    drain = (snap(d2 - 0.30), snap(bar[1] + 0.10))
    # substrate tie under the diode, source strip run down onto it
    activ = snap((d2 - x) + (s1 - x))  # the PCell's strips sit symmetric in its Activ
    tap = d.pcell("ptap1", w=f"{activ}u", l="0.5u")
    tap_y = snap(y - TAP_GAP - 0.5)
    d.place(cell, tap, x, tap_y)
    d.box(cell, "Metal1", s1, snap(tap_y + 0.12), s2, y)
    d.vias(cell, "Metal1", "Metal2", snap(d2 - 0.60), tap_y, d2, snap(tap_y + 0.50))
    source = (snap(d2 - 0.30), snap(tap_y + 0.25))
    return drain, source


def hold_inverter(d, cell, x, y):
    """xmhbn/xmhbp: holdb from hold, the NMOS (over a ptap1) west of the PMOS (in its vdd n-well over an
    ntap1); Activ tops level at y + 2, so one Metal1 bar joins the gates. Returns the Metal1 points of the
    gate (hold), the output (holdb), the ntap (vdd) and the ptap's Metal1 box (vss)."""
    _, inst = read_subcircuit(os.path.join(ROOT, "spice", CELL + ".sp"), CELL)
    sizes = {i.name: i for i in inst}
    mn, mp = sizes["xmhbn"], sizes["xmhbp"]
    n = d.mos(cell, "nmos", mn.w, mn.l, mn.ng, x, y + 2.0 - mn.w)
    xp = snap(x + 1.8)
    p = d.mos(cell, "pmos", mp.w, mp.l, mp.ng, xp, y + 2.0 - mp.w)
    # gates: one bar over both
    b1, b2 = n.bars[0]
    d.box(cell, "Metal1", n.gates[0][0] - 0.08, b1, p.gates[-1][1] + 0.08, b2)
    gate = (snap((n.gates[-1][1] + p.gates[0][0]) / 2), snap(b1 + LINE / 2))
    d.box(cell, "Metal1", gate[0] - LINE / 2, b1, gate[0] + LINE / 2, b1 + LINE)
    # output: the NMOS's drain (east strip) to the PMOS's (west strip)
    (dn1, dn2), (dp1, dp2) = n.strips[1], p.strips[0]
    yo = snap(y + 2.0 - 0.5)
    d.box(cell, "Metal1", dn1, yo - LINE / 2, dp2, yo + LINE / 2)
    out = (snap((dn2 + dp1) / 2), yo)
    # NMOS source to a ptap1 under it, PMOS source to an ntap1 under it, in the PMOS's well
    ptap = d.tap(cell, "ptap1", x, y + 2.0 - mn.w - 0.85, 0.81, 0.5)
    (s1, s2) = n.strips[0]
    d.box(cell, "Metal1", s1, ptap[1], s2, y + 2.0 - mn.w)
    ntap = d.tap(cell, "ntap1", xp - 0.1, y + 2.0 - mp.w - 1.6, 1.0, 1.0)
    (q1, q2) = p.strips[1]
    d.box(cell, "Metal1", q1, ntap[1], q2, y + 2.0 - mp.w)
    d.well(cell, "vdd", xp - 0.34, y + 2.0 - mp.w - 1.84, xp + 1.15, y + 2.0 + 0.31)
    vdd = (snap((ntap[0] + ntap[2]) / 2), snap((ntap[1] + ntap[3]) / 2))
    return gate, out, vdd, ptap


def draw(d):
    top = d.cell(CELL)
    ports = Ports()

    # regions
    fb_cell, fb_ports = feedback.draw(d)
    s1_cell, s1_ports = stage1.draw(d)
    origins = dict(PLACEMENT)
    sx, sy = origins["stage2"]
    s2_cells, s2_ports, (rx, ry), preset = stage2.draw(d, {
        "x_col": snap(X_SINK_COL - sx), "y_run": snap(SOUTH["run"] - sy), "y_vss": snap(SOUTH["vss"] - sy),
        "x_east": snap(X_DIODE - sx)})
    origins["replica"] = (sx + rx, sy + ry)
    n1_at = lambda table: (table["n1"][2] + table["n1"][4]) / 2  # noqa: E731
    origins["stage1"] = (origins["stage1"][0], snap(sy + n1_at(s2_ports["stage2"]) - n1_at(s1_ports)))
    cells = {"feedback": fb_cell, "stage1": s1_cell, "stage2": s2_cells["stage2"], "replica": s2_cells["replica"]}
    tables = {"feedback": fb_ports, "stage1": s1_ports, "stage2": s2_ports["stage2"], "replica": s2_ports["replica"]}
    for region, (x, y) in origins.items():
        d.place(top, cells[region], x, y)
        ports.add(region, tables[region], x, y)
    P = ports.centre
    x_east = snap(origins["replica"][0] + s2_cells["replica"].dbbox().right + EAST_GAP)
    EAST_AT = {net: snap(x_east + k) for k, net in enumerate(EAST)}

    def west_end(region, name):
        """The point of a west-edge Metal2 port where a line from the west stops."""
        return snap(ports.rect(region, name)[1] + 0.30), P(region, name)[1]

    def east_end(region, name):
        return snap(ports.rect(region, name)[3] - 0.30), P(region, name)[1]

    drain, tap = bias_diode(d, top, P("stage2", "vbn")[1])

    # holdb's inverter north of stage1, the north tracks above it
    x1, y1 = origins["stage1"]
    s1_top = snap(y1 + s1_cell.dbbox().height())
    y_inv = snap(s1_top + INV_GAP)
    gate, out, vdd_tap, ptap = hold_inverter(d, top, snap(x1 + X_INV), y_inv)
    d.box(top, "Metal1", ptap[0], snap(s1_top - 0.35), ptap[2], ptap[3])   # onto stage1's north tap row
    north = {net: snap(y_inv + 3.3 + NORTH_PITCH * k) for k, net in enumerate(NORTH)}
    y_vbn = snap(y1 - Y_VBN_GAP)
    x_hb = snap(out[0] + 0.6)    # holdb's riser over the PMOS's drain strip
    x_vdd = snap(vdd_tap[0] + 0.35)

    # Nets and tracks: (width, points, (metal at the first point, metal at the last))
    m1, m2, m3 = "Metal1", "Metal2", "Metal3"
    inn = west_end("stage1", "inn")
    fb_in = P("feedback", "in")
    y_vdd2 = P("stage2", "vdd")[1]

    def down_from_north(net, port=None):
        """From stage1's north port of a net up to its north track, along it to the net's west column and
        down to stage2's west port."""
        port = port or net
        return (LINE, [P("stage1", port), (P("stage1", port)[0], north[net]), (WEST[net], north[net]),
                       (WEST[net], P("stage2", net)[1]), west_end("stage2", net)], (m3, m2))

    nets = {
        "in": [(LINE, [inn, (X_IN, inn[1]), (X_IN, fb_in[1])], (m2, m3))],
        "n1": [(LINE, [east_end("stage1", "n1"), west_end("stage2", "n1")], (m2, m2))],
        "vrz": [(LINE, [east_end("stage2", "vrz"), west_end("replica", "vrz")], (m2, m2))],
        "vref": [down_from_north("vref", "inp")],
        "hold": [down_from_north("hold"),
                 (LINE, [gate, (gate[0], north["hold"])], (m1, m2))],
        "holdb": [down_from_north("holdb"),
                  (LINE, [(x_hb, out[1]), (x_hb, north["holdb"])], (m1, m2))],
        "run": [down_from_north("run"),
                (LINE, [(WEST["run"], P("stage2", "run")[1]), (WEST["run"], SOUTH["run"]),
                        (EAST_AT["run"], SOUTH["run"]), (EAST_AT["run"], P("replica", "run")[1]),
                        east_end("replica", "run")], (m3, m2)),
                (LINE, [P("stage2", "run_m7f"), (P("stage2", "run_m7f")[0], SOUTH["run"])], (m3, m2))],
        "vbn": [(LINE, [P("stage1", "vbn"), (P("stage1", "vbn")[0], y_vbn), (WEST["vbn"], y_vbn),
                        (WEST["vbn"], SOUTH["vbn"]), (EAST_AT["vbn"], SOUTH["vbn"]),
                        (EAST_AT["vbn"], P("replica", "vbn")[1]), east_end("replica", "vbn")], (m3, m2)),
                (LINE, [(WEST["vbn"], y_vbn), (WEST["vbn"], max(P("stage2", "vbn")[1], drain[1]))], (m3, m3)),
                (LINE, [(WEST["vbn"], P("stage2", "vbn")[1]), west_end("stage2", "vbn")], (m3, m2)),
                (LINE, [(WEST["vbn"], drain[1]), drain], (m3, m2))],
        "vdd": [(SUPPLY, [(x_vdd, north["vdd"]), (WEST["vdd"], north["vdd"]),
                          (WEST["vdd"], SOUTH["vdd"]), (EAST_AT["vdd"], SOUTH["vdd"]),
                          (EAST_AT["vdd"], y_vdd2)], (m2, m3)),
                (LINE, [(x_vdd, vdd_tap[1]), (x_vdd, north["vdd"])], (m1, m2)),
                (LINE, [east_end("stage1", "vdd"), (WEST["vdd"], P("stage1", "vdd")[1])], (m2, m3)),
                (LINE, [(WEST["vdd"], y_vdd2), west_end("stage2", "vdd")], (m3, m2)),
                (LINE, [(EAST_AT["vdd"], y_vdd2), east_end("replica", "vdd")], (m3, m2))],
        "vss": [(SUPPLY, [(P("stage2", "vss_s")[0], SOUTH["vss"]), (EAST_AT["vss"], SOUTH["vss"])], (m2, m2)),
                (SUPPLY, [P("stage1", "vss"), (P("stage1", "vss")[0], SOUTH["vss"])], (m2, m2)),
                (SUPPLY, [(WEST["vss"], SOUTH["vss"]), (WEST["vss"], tap[1])], (m2, m3)),
                (LINE, [(WEST["vss"], P("stage2", "vss")[1]), west_end("stage2", "vss")], (m3, m2)),
                (LINE, [(WEST["vss"], tap[1]), tap], (m3, m2)),
                (LINE, [(EAST_AT["vss"], SOUTH["vss"]), (EAST_AT["vss"], P("replica", "vss")[1]),
                        east_end("replica", "vss")], (m2, m2))],
    }
    # n1's preset devices (in stage2's cell): the diode group's ports on its east edge, off the west
    # columns (hold and holdb run on down to them), its vss onto stage1's vss column; the sink's run on
    # the south run trunk
    for net in ("hold", "holdb"):
        nets[net].append((LINE, [(WEST[net], P("stage2", net)[1]), (WEST[net], P("stage2", net + "_p")[1]),
                                 east_end("stage2", net + "_p")], (m3, m2)))
    for net in ("vbn", "vdd"):
        nets[net].append((LINE, [(WEST[net], P("stage2", net + "_p")[1]), east_end("stage2", net + "_p")],
                          (m3, m2)))
    nets["run"].append((LINE, [east_end("stage2", "run_p"), (WEST["run"], SOUTH["run"])], (m2, m3)))
    assert abs(P("stage2", "run_p")[1] - SOUTH["run"]) < 1e-6 and abs(P("stage2", "vss_s")[1] - SOUTH["vss"]) < 1e-6
    x_col = P("stage1", "vss")[0]
    nets["vss"].append((LINE, [(x_col, P("stage2", "vss_p")[1]), P("stage2", "vss_p")], (m3, m2)))
    _, _, x_diode, _, preset_top = preset
    assert x_col + SUPPLY / 2 + 0.5 < sx + x_diode, "n1's preset diode reaches stage1's vss column"
    assert sy + preset_top + 1.0 < y_vbn, "n1's preset devices reach stage1's vbn line"
    for net, paths in nets.items():
        for width, points, ends in paths:
            route(d, top, points, width, ends)
    # vss trunk onto feedback's vss port
    _, x1, y1, x2, y2 = ports.rect("feedback", "vss")
    d.box(top, "Metal2", x1, y1, x2, snap(SOUTH["vss"] + SUPPLY / 2))

    # Port labels, in the top cell on metal
    h = LINE / 2
    x_label = snap(P("stage1", "inp")[0] + 2.0)
    labels = {
        "in": (m3, X_IN - h, 30.0, X_IN + h, 30.6),
        "vref": (m2, x_label, north["vref"] - h, x_label + 1.0, north["vref"] + h),
        "hold": (m2, x_label, north["hold"] - h, x_label + 1.0, north["hold"] + h),
        "run": (m2, x_label, north["run"] - h, x_label + 1.0, north["run"] + h),
        "ibn": (m2, 30.0, y_vbn - h, 31.0, y_vbn + h),
        "vdd": (m3, WEST["vdd"] - SUPPLY / 2, 50.0, WEST["vdd"] + SUPPLY / 2, 51.0),
        "vss": (m2, 10.0, SOUTH["vss"] - SUPPLY / 2, 11.0, SOUTH["vss"] + SUPPLY / 2),
        "out": ports.rect("stage2", "out"),
        "fb": ports.rect("feedback", "fb"),
    }
    for g in ("g4", "g3", "g2", "g1", "g0"):
        labels[g] = ports.rect("feedback", g)
    for name, (metal, x1, y1, x2, y2) in labels.items():
        d.pin(top, metal, name, snap(x1), snap(y1), snap(x2), snap(y2))
    # where the level above lands (layout/baltrim.py): points on Metal3 (a column's end or bend) and, for
    # the supplies, a stretch of their Metal3 columns for a via array
    assert WEST["vbn"] + 1.0 + 0.5 < drain[0], "ibn's landing misses xmbn's drain line"
    joins = {
        "ibn": (snap(WEST["vbn"] + 1.0), drain[1]),   # on xmbn's drain line, beside the vbn column
        "hold": (WEST["hold"], north["hold"]),
        "run": (WEST["run"], north["run"]),
        "vref": (P("stage1", "inp")[0], north["vref"]),
        "in": (X_IN, snap((labels["in"][2] + labels["in"][4]) / 2)),   # at its label, on the in column
        "out": P("stage2", "out"),
        "fb": P("feedback", "fb"),
        "vdd": (WEST["vdd"] - SUPPLY / 2, snap(P("stage1", "vdd")[1] + 1.0), WEST["vdd"] + SUPPLY / 2,
                snap(north["vdd"] - 1.0)),
        "vss": (WEST["vss"] - SUPPLY / 2, snap(SOUTH["vss"] + 1.0), WEST["vss"] + SUPPLY / 2, snap(tap[1] - 1.0)),
    }
    return top, labels, joins


def picture(path, width=800, gds=GDS):
    """A PNG of the main layers of a GDS (tia_core's by default), rendered headless."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(path, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    drawing = Drawing()
    cell, pins, _ = draw(drawing)
    drawing.write(cell, GDS)
    # the n-wells off vdd, for the benches' well diodes (layout/wells.py)
    rows = wells.drawn_wells(drawing.layout, cell, drawing.index["NWell"], drawing.well_net_index)
    wells.write(rows, os.path.dirname(GDS), GDS)
    picture(PNG)
    box = cell.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box}")
    for name, rect in pins.items():
        print(name, rect)
    for net, schematic, area, perimeter in rows:
        print(f"well {net}: {area:.2f} um2, {perimeter:.2f} um")

"""Cell tia_core: stage1, stage2 and its replica, the feedback network and the bias diode xmbn."""
# Metal: regions inside their cells; between them Metal2 horizontal, Metal3 vertical; Metal1 at xmbn only.
#
# Floorplan (global um): feedback at the origin along the south; stage2 over its east half with the
# replica beside it; stage1 to the north-west, its n1 port just above stage2's top edge. A south channel
# (between feedback and stage2) carries the trunks to the replica; a west channel (between stage1 and
# stage2) carries the columns down to stage2's west ports, with xmbn beside stage2's vbn port.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import feedback  # noqa: E402
import stage1  # noqa: E402
import stage2  # noqa: E402
import wells  # noqa: E402
from kit import METALS, Drawing, snap  # noqa: E402

CELL = "tia_core"
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", CELL + ".png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

LINE = 0.29          # signal lines: a 0.19 cut with 0.05 around
SUPPLY = 0.60        # vdd and vss trunks and columns

# Placement: region origins (global um); the replica keeps stage2's offset
PLACEMENT = {
    "feedback": (0.0, 0.0),
    "stage2": (44.1, 12.0),
    "stage1": (8.0, 42.6),
}

# Tracks (global um)
X_IN = 3.3               # in: Metal3 from stage1's inn down to feedback's in
X_HOLDB_WEST = 6.5       # holdb: Metal3 from stage1's west port down to its Metal2 run
WEST = {"vdd": 33.0, "vref": 34.2, "hold": 35.2, "holdb": 36.2, "vbn": 37.2, "vss": 43.0}
EAST = {"vss": 82.8, "vbn": 83.8, "holdb": 84.8, "vdd": 85.8}  # Metal3 beside the replica
SOUTH = {"vss": 6.5, "vdd": 8.0, "holdb": 9.2, "vbn": 10.2}    # Metal2 trunks over feedback
NORTH = {"vref": 70.5, "hold": 71.5}                            # Metal2 over stage1
Y_VBN = 41.0             # vbn: Metal2 from stage1's south port to its column

# xmbn: its Activ's lower left, and a ptap1 below it
XMBN = (39.0, 32.6)
XMBN_SIZE = {"w": 2.0, "l": 1.0, "ng": 1}   # as in spice/tia_core.sp
TAP_GAP = 0.60           # ptap1 Activ to the diode's Activ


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
def bias_diode(d, cell):
    """xmbn: an NMOS diode (gate bar on top, joined to its drain) over a ptap1 tied to its source.
    Returns the Metal2 points of its drain (vbn) and of its tap (vss)."""
    x, y = XMBN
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


def draw(d):
    top = d.cell(CELL)
    ports = Ports()

    # regions
    fb_cell, fb_ports = feedback.draw(d)
    s1_cell, s1_ports = stage1.draw(d)
    s2_cells, s2_ports, (rx, ry) = stage2.draw(d)
    origins = dict(PLACEMENT)
    sx, sy = origins["stage2"]
    origins["replica"] = (sx + rx, sy + ry)
    cells = {"feedback": fb_cell, "stage1": s1_cell, "stage2": s2_cells["stage2"], "replica": s2_cells["replica"]}
    tables = {"feedback": fb_ports, "stage1": s1_ports, "stage2": s2_ports["stage2"], "replica": s2_ports["replica"]}
    for region, (x, y) in origins.items():
        d.place(top, cells[region], x, y)
        ports.add(region, tables[region], x, y)
    P = ports.centre

    def west_end(region, name):
        """The point of a west-edge Metal2 port where a line from the west stops."""
        return snap(ports.rect(region, name)[1] + 0.30), P(region, name)[1]

    def east_end(region, name):
        return snap(ports.rect(region, name)[3] - 0.30), P(region, name)[1]

    drain, tap = bias_diode(d, top)

    # Nets and tracks: (width, points, (metal at the first point, metal at the last))
    m2, m3 = "Metal2", "Metal3"
    inn = west_end("stage1", "inn")
    fb_in = P("feedback", "in")
    s1_holdb = west_end("stage1", "holdb")
    y_holdb = P("stage2", "holdb")[1]
    y_vdd2 = P("stage2", "vdd")[1]
    nets = {
        "in": [(LINE, [inn, (X_IN, inn[1]), (X_IN, fb_in[1])], (m2, m3))],
        "n1": [(LINE, [east_end("stage1", "n1"), (P("stage2", "n1")[0], P("stage1", "n1")[1]),
                       P("stage2", "n1")], (m2, m3))],
        "vrz": [(LINE, [east_end("stage2", "vrz"), west_end("replica", "vrz")], (m2, m2))],
        "vref": [(LINE, [P("stage1", "inp"), (P("stage1", "inp")[0], NORTH["vref"]),
                         (WEST["vref"], NORTH["vref"]), (WEST["vref"], P("stage2", "vref")[1]),
                         west_end("stage2", "vref")], (m3, m2))],
        "hold": [(LINE, [P("stage1", "hold"), (P("stage1", "hold")[0], NORTH["hold"]),
                         (WEST["hold"], NORTH["hold"]), (WEST["hold"], P("stage2", "hold")[1]),
                         west_end("stage2", "hold")], (m3, m2))],
        "holdb": [(LINE, [s1_holdb, (X_HOLDB_WEST, s1_holdb[1]), (X_HOLDB_WEST, y_holdb),
                          west_end("stage2", "holdb")], (m2, m2)),
                  (LINE, [(WEST["holdb"], y_holdb), (WEST["holdb"], SOUTH["holdb"]),
                          (EAST["holdb"], SOUTH["holdb"]), (EAST["holdb"], P("replica", "holdb")[1]),
                          east_end("replica", "holdb")], (m2, m2))],
        "vbn": [(LINE, [P("stage1", "vbn"), (P("stage1", "vbn")[0], Y_VBN), (WEST["vbn"], Y_VBN),
                        (WEST["vbn"], SOUTH["vbn"]), (EAST["vbn"], SOUTH["vbn"]),
                        (EAST["vbn"], P("replica", "vbn")[1]), east_end("replica", "vbn")], (m3, m2)),
                (LINE, [(WEST["vbn"], P("stage2", "vbn")[1]), west_end("stage2", "vbn")], (m3, m2)),
                (LINE, [(WEST["vbn"], drain[1]), drain], (m3, m2))],
        "vdd": [(SUPPLY, [east_end("stage1", "vdd"), (WEST["vdd"], P("stage1", "vdd")[1]),
                          (WEST["vdd"], SOUTH["vdd"]), (EAST["vdd"], SOUTH["vdd"]),
                          (EAST["vdd"], y_vdd2)], (m2, m3)),
                (LINE, [(WEST["vdd"], y_vdd2), west_end("stage2", "vdd")], (m3, m2)),
                (LINE, [(EAST["vdd"], y_vdd2), east_end("replica", "vdd")], (m3, m2))],
        "vss": [(SUPPLY, [(P("feedback", "vss")[0], SOUTH["vss"]), (EAST["vss"], SOUTH["vss"])], (m2, m2)),
                (SUPPLY, [P("stage1", "vss"), (P("stage1", "vss")[0], SOUTH["vss"])], (m2, m2)),
                (SUPPLY, [(WEST["vss"], SOUTH["vss"]), (WEST["vss"], tap[1])], (m2, m3)),
                (LINE, [(WEST["vss"], P("stage2", "vss")[1]), west_end("stage2", "vss")], (m3, m2)),
                (LINE, [(WEST["vss"], tap[1]), tap], (m3, m2)),
                (LINE, [(EAST["vss"], SOUTH["vss"]), (EAST["vss"], P("replica", "vss")[1]),
                        east_end("replica", "vss")], (m2, m2))],
    }
    for net, paths in nets.items():
        for width, points, ends in paths:
            route(d, top, points, width, ends)
    # vss trunk onto feedback's vss port
    _, x1, y1, x2, y2 = ports.rect("feedback", "vss")
    d.box(top, "Metal2", x1, y1, x2, snap(SOUTH["vss"] + SUPPLY / 2))

    # Port labels, in the top cell on metal
    h = LINE / 2
    labels = {
        "in": (m3, X_IN - h, 30.0, X_IN + h, 30.6),
        "vref": (m2, 24.0, NORTH["vref"] - h, 25.0, NORTH["vref"] + h),
        "hold": (m2, 24.0, NORTH["hold"] - h, 25.0, NORTH["hold"] + h),
        "holdb": (m3, X_HOLDB_WEST - h, 46.0, X_HOLDB_WEST + h, 46.6),
        "ibn": (m2, 30.0, Y_VBN - h, 31.0, Y_VBN + h),
        "vdd": (m3, WEST["vdd"] - SUPPLY / 2, 50.0, WEST["vdd"] + SUPPLY / 2, 51.0),
        "vss": (m2, 10.0, SOUTH["vss"] - SUPPLY / 2, 11.0, SOUTH["vss"] + SUPPLY / 2),
        "out": ports.rect("stage2", "out"),
        "fb": ports.rect("feedback", "fb"),
    }
    for g in ("g4", "g3", "g2", "g1", "g0"):
        labels[g] = ports.rect("feedback", g)
    for name, (metal, x1, y1, x2, y2) in labels.items():
        d.pin(top, metal, name, snap(x1), snap(y1), snap(x2), snap(y2))
    return top, labels


def picture(path, width=800):
    """A PNG of the main layers, rendered headless."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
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
    cell, pins = draw(drawing)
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

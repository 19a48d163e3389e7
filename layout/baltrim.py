"""Cell baltrim: the macro, tia_core and the bias drawn as one cell (spice/baltrim.sp), with every pin of the
macro on metal at the cell's edge."""
# Floorplan: tia_core as drawn (layout/core.py); the bias north of it, over stage1's north tracks, its east
# edge (ibn, hold, run) facing the west channel, where xmbn sits. ibn, hold and run leave the bias on Metal2
# to Metal3 columns in the channel: hold and run continue the core's own columns up from their north tracks,
# ibn has a column of its own straight down to xmbn's drain line (every 200 fF on ibn adds about 8 ns to the
# wake: the wirecap bench prints it). vdd on Metal5 (a strap over the bias to the core's vdd column, the pin
# on the north edge), vss on Metal4 (from the bias's foot to the core's vss column in the west channel and on
# down to the south edge). in and vref leave on Metal4 to the west edge, in at its label, away from hold and
# run; out joins fb on Metal4 and leaves at the south edge; pd and the trim bits on Metal2 to the west edge.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import bias  # noqa: E402
import core  # noqa: E402
import wells  # noqa: E402
from kit import LINE, Drawing, read_subcircuit, snap  # noqa: E402

CELL = "baltrim"
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", CELL + ".png")
SCHEMATIC = os.path.join(ROOT, "spice", CELL + ".sp")

SUPPLY = 2.0          # the supplies' straps between the blocks
BIAS_GAP = 1.3        # the core's north vdd track (its top) to the bias's south edge
EAST_GAP = 1.0        # the bias's east edge to the hold column
VSS_DROP = 1.2        # the vss strap's centre under the bias's south edge
VDD_RISE = 1.5        # the vdd strap's centre over the bias's north edge
PIN = 1.0             # a pin's length along its line, from the edge


def port_centre(rect):
    _, x1, y1, x2, y2 = rect
    return snap((x1 + x2) / 2), snap((y1 + y2) / 2)


def draw(d):
    top = d.cell(CELL)
    core_cell, core_labels, joins = core.draw(d)
    bias_cell, bias_ports = bias.draw(d)
    d.place(top, core_cell, 0.0, 0.0)

    # the bias: its south edge over the core's north vdd track, its east edge west of the hold column
    x_hold, y_hold = joins["hold"]
    north_vdd = core.NORTH_PITCH * (len(core.NORTH) - 1) + joins["vref"][1]   # the top north track
    box = bias_cell.dbbox()
    bx = snap(x_hold - EAST_GAP - box.right)
    by = snap(north_vdd + core.SUPPLY / 2 + BIAS_GAP + VSS_DROP + SUPPLY / 2 - box.bottom)
    d.place(top, bias_cell, bx, by)
    ports = {name: (m, snap(x1 + bx), snap(y1 + by), snap(x2 + bx), snap(y2 + by))
             for name, (m, x1, y1, x2, y2) in bias_ports.items()}
    for name in ("ibn", "hold", "run", "pd", "vdd", "vss"):
        assert name in ports, f"the bias has no port {name}"
    assert ports["ibn"][0] == ports["hold"][0] == ports["run"][0] == "Metal2", "the bias's east ports on Metal2"

    # ibn, hold and run: east on Metal2 to their columns, down on Metal3 to the core's landings
    for net in ("ibn", "hold", "run"):
        x, y = joins[net]
        _, x1, y1, x2, y2 = ports[net]
        py = snap((y1 + y2) / 2)
        assert x > x2, f"{net}'s column lies west of the bias's east edge"
        core.route(d, top, [(snap(x2 - 0.3), py), (x, py), (x, y)], LINE, ("Metal2", "Metal2"))

    # vss: the bias's foot down onto a Metal4 strap under the bias, east to the core's vss column (a via
    # array on it) and on down to the south edge
    cbox = core_cell.dbbox()
    south = snap(cbox.bottom)
    vx, vy = port_centre(ports["vss"])
    y_vss = snap(by + box.bottom - VSS_DROP)
    x_vss = snap((joins["vss"][0] + joins["vss"][2]) / 2)
    d.stack(top, "Metal3", "Metal4", vx, vy)
    d.line(top, "Metal4", (vx, vy), (vx, y_vss), SUPPLY)
    d.line(top, "Metal4", (vx, y_vss), (x_vss, y_vss), SUPPLY)
    d.line(top, "Metal4", (x_vss, y_vss), (x_vss, south), SUPPLY, extend=0.0)
    d.vias(top, "Metal3", "Metal4", *joins["vss"])

    # vdd: the bias's head up onto a Metal5 strap over the bias, east and down to the core's vdd column
    ux, uy = port_centre(ports["vdd"])
    y_vdd = snap(by + box.top + VDD_RISE)
    x_vdd = snap((joins["vdd"][0] + joins["vdd"][2]) / 2)
    d.stack(top, "Metal3", "Metal5", ux, uy)
    d.line(top, "Metal5", (ux, uy), (ux, y_vdd), SUPPLY)
    d.line(top, "Metal5", (ux, y_vdd), (x_vdd, y_vdd), SUPPLY)
    d.line(top, "Metal5", (x_vdd, y_vdd), (x_vdd, joins["vdd"][1]), SUPPLY)
    d.vias(top, "Metal3", "Metal5", *joins["vdd"])
    north = snap(max(cbox.top, y_vdd + SUPPLY / 2))

    # out joins fb, and leaves at the south edge
    (ox, oy), (fx, fy) = joins["out"], joins["fb"]
    for x, y in ((ox, oy), (fx, fy)):
        d.stack(top, "Metal3", "Metal4", x, y)
    d.line(top, "Metal4", (ox, oy), (ox, south), LINE, extend=0.0)
    d.line(top, "Metal4", (ox, fy), (fx, fy))

    # the west edge: in and vref on Metal4, pd and the trim bits on Metal2
    west = snap(min(cbox.left, bx + box.left))
    for net in ("in", "vref"):
        x, y = joins[net]
        d.stack(top, "Metal3", "Metal4", x, y)
        d.line(top, "Metal4", (west, y), (x, y), LINE, extend=0.0)
    _, x1, y1, x2, y2 = ports["pd"]
    d.box(top, "Metal2", west, y1, x2, y2)
    for g in ("g4", "g3", "g2", "g1", "g0"):
        _, x1, y1, x2, y2 = core_labels[g]
        d.box(top, "Metal2", west, y1, x2, y2)

    # the pins, in baltrim.sp's order, each on its line at the edge
    h = LINE / 2
    pins = {
        "vdd": ("Metal5", x_vdd - SUPPLY / 2, north - SUPPLY, x_vdd + SUPPLY / 2, north),
        "vss": ("Metal4", x_vss - SUPPLY / 2, south, x_vss + SUPPLY / 2, south + PIN),
        "in": ("Metal4", west, joins["in"][1] - h, west + PIN, joins["in"][1] + h),
        "vref": ("Metal4", west, joins["vref"][1] - h, west + PIN, joins["vref"][1] + h),
        "out": ("Metal4", ox - h, south, ox + h, south + PIN),
        "pd": ("Metal2", west, ports["pd"][2], west + PIN, ports["pd"][4]),
    }
    for g in ("g4", "g3", "g2", "g1", "g0"):
        _, x1, y1, x2, y2 = core_labels[g]
        pins[g] = ("Metal2", west, y1, west + PIN, y2)
    order, _ = read_subcircuit(SCHEMATIC, CELL)
    assert list(pins) == order, f"the pins {list(pins)} are not baltrim.sp's ports {order}"
    for name, (metal, x1, y1, x2, y2) in pins.items():
        d.pin(top, metal, name, snap(x1), snap(y1), snap(x2), snap(y2))
    return top, pins, {"tia_core": core_cell, "bias": bias_cell}


def macro_wells(d, blocks):
    """The macro's n-wells off vdd: each block's (layout/wells.py, in the block's own names) under the names
    of the whole extraction (tia_core's n1 is xc_n1, its x4_c0 xc_x4_c0, the bias's s2 xb_s2; a block's
    port takes the macro's net joined to it, so tia_core's fb is out) and of the schematic (xc.x4.c0)."""
    _, instances = read_subcircuit(SCHEMATIC, CELL)
    rows = []
    for x in instances:
        ports, _ = read_subcircuit(os.path.join(ROOT, "spice", x.model + ".sp"), x.model)
        joined = dict(zip(ports, x.nodes))
        for extracted, schematic, area, perimeter in wells.drawn_wells(
                d.layout, blocks[x.model], d.index["NWell"], d.well_net_index, cell=x.model):
            if extracted in joined:
                rows.append((joined[extracted], joined[extracted], area, perimeter))
            else:
                rows.append((f"{x.name}_{extracted}", f"{x.name}.{schematic}", area, perimeter))
    return sorted(rows, key=lambda r: (r[0], -r[2]))


if __name__ == "__main__":
    drawing = Drawing()
    cell, pins, blocks = draw(drawing)
    drawing.write(cell, GDS)
    # the n-wells off vdd of both blocks, for the macro's benches (baltrim.wells, baltrim_wells.sp)
    rows = macro_wells(drawing, blocks)
    wells.write(rows, os.path.dirname(GDS), GDS, cell=CELL)
    core.picture(PNG, gds=GDS)
    box = cell.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2, {box}")
    for name, rect in pins.items():
        print(name, rect)
    for net, schematic, area, perimeter in rows:
        print(f"well {net}: {area:.2f} um2, {perimeter:.2f} um")

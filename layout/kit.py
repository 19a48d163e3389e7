"""Drawing primitives on the kit's PCells (SG13_dev), in um, for KLayout's Python (klayout -zz -r)."""

import os
import re

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
WELL_NET_LAYER = "well_net"   # not a kit layer: never written to the GDS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# The kit's rules that the primitives below rely on (tech/drc/rule_decks/sg13g2_tech_default.json)
CONT = 0.16             # Cnt.a
CONT_POLY_ENC = 0.07    # Cnt.c
M1_SPACE = 0.18         # M1.b
VIA = 0.19              # V1.a, Vn.a
VIA_SPACE = 0.22        # V1.b, Vn.b
VIA_ENC = 0.05          # V1.c1, Vn.c1: on two opposite sides (0.01 on the others; 0.05 all round here)
MN_WIDTH = 0.20         # Mn.a (Metal2 to Metal5)
MN_SPACE = 0.21         # Mn.b
MN_AREA = 0.144         # Mn.d
LINE = 0.29             # a line at a via: the 0.19 um cut with 0.05 um around
GRID = 0.005
PAD = 0.40              # middle metal of a via stack on a small box
RING = 0.30             # a p+ ring's band: ptap1 Activ with one row of contacts (Cnt.a, Cnt.d)
RING_GAP = 0.40         # between a ring's ptap1 pieces: their pSD 0.34 apart (pSD.b 0.31)


class Drawing:
    """A layout in the kit's technology, with layer handles and the SG13_dev PCells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pin_index = {m: self.layout.layer(LAYERS[m][0], 2) for m in METALS}
        self.text_index = {m: self.layout.layer(LAYERS[m][0], 25) for m in METALS}
        # each drawn n-well's net, as a text at the well's centre on a layer of its own that write() leaves
        # out of the GDS (layout/wells.py reads it)
        self.well_net_index = self.layout.layer(db.LayerInfo(WELL_NET_LAYER))

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, name, **params):
        """A variant of an SG13_dev PCell; parameters as the kit's strings ('2u')."""
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if variant is None:
            raise ValueError(f"SG13_dev has no PCell {name}")
        return variant

    def place(self, parent, child, x, y, mirror=False, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def well(self, cell, net, x1, y1, x2, y2):
        """An NWell box on `net` (the region's own name of the net that its ntap ties it to)."""
        self.box(cell, "NWell", x1, y1, x2, y2)
        cell.shapes(self.well_net_index).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def label(self, cell, metal, text, x, y):
        """A port: text on the metal's text layer at a point on that metal, in the top cell."""
        cell.shapes(self.text_index[metal]).insert(db.DText(text, db.DTrans(x, y)))

    def pin(self, cell, metal, text, x1, y1, x2, y2):
        """A labelled port with a pin shape over the metal."""
        self.box(cell, metal, x1, y1, x2, y2)
        cell.shapes(self.pin_index[metal]).insert(db.DBox(x1, y1, x2, y2))
        self.label(cell, metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def vias(self, cell, bottom, top, x1, y1, x2, y2):
        """Vias from metal `bottom` up to metal `top`, as many as fit in the box, with each metal drawn
        over the whole box; the box must be at least 0.29 um on each side. A middle metal of a stack on a
        box under 0.144 um2 (Mn.d) gets a 0.40 um pad. Raises where no via fits."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for k, metal in enumerate(levels):
            self.box(cell, metal, x1, y1, x2, y2)
            if 0 < k < len(levels) - 1 and (x2 - x1) * (y2 - y1) < MN_AREA:
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                self.box(cell, metal, cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2)
        for metal in levels[:-1]:
            via = VIAS[metal]
            size, space, enc = (0.42, 0.42, 0.42) if via == "TopVia1" else (VIA, VIA_SPACE, VIA_ENC)
            columns, rows = _fit(x1 + enc, x2 - enc, size, space), _fit(y1 + enc, y2 - enc, size, space)
            if not columns or not rows:
                raise ValueError(f"no {via} fits in the box ({x1}, {y1}, {x2}, {y2})")
            for vx in columns:
                for vy in rows:
                    self.box(cell, via, vx, vy, vx + size, vy + size)

    def stack(self, cell, bottom, top, x, y):
        """Cuts from metal `bottom` up to `top` centred at one point: end metals 0.29 um squares, the
        metals between 0.40 um pads (Mn.d), all on the 5 nm grid."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for k, metal in enumerate(levels):
            self.square(cell, metal, x, y, LINE if k in (0, len(levels) - 1) else PAD)
        for metal in levels[:-1]:
            self.square(cell, VIAS[metal], x, y, VIA)

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))

    def line(self, cell, layer, a, b, width=LINE, extend=None):
        """A straight line from point a to point b, width wide, its ends extended by `extend` (half the
        width unless given), snapped to the 5 nm grid."""
        e = width / 2 if extend is None else extend
        (xa, ya), (xb, yb) = a, b
        if abs(ya - yb) < 1e-9:
            x1, y1, x2, y2 = min(xa, xb) - e, ya - width / 2, max(xa, xb) + e, ya + width / 2
        elif abs(xa - xb) < 1e-9:
            x1, y1, x2, y2 = xa - width / 2, min(ya, yb) - e, xa + width / 2, max(ya, yb) + e
        else:
            raise ValueError(f"a line from {a} to {b} is neither horizontal nor vertical")
        self.box(cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def centred(self, cell, layer, x, y, wx, wy):
        """A wx x wy box centred at (x, y)."""
        self.box(cell, layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def via(self, cell, lower, x, y, wx=LINE, wy=LINE):
        """One cut from metal `lower` to the metal above, centred at (x, y), with a wx x wy pad on both
        metals (0.29 um squares by default: the cut with 0.05 um around)."""
        cut = VIAS[lower]
        size = 0.42 if cut == "TopVia1" else VIA
        self.centred(cell, cut, x, y, size, size)
        self.centred(cell, lower, x, y, wx, wy)
        self.centred(cell, METALS[METALS.index(lower) + 1], x, y, wx, wy)

    def tap(self, cell, kind, x, y, w, l):
        """A ptap1 or ntap1 with its Activ's lower left at (x, y), position and size on the 5 nm grid;
        returns its Metal1 box (x1, y1, x2, y2)."""
        x, y, w, l = snap(x), snap(y), snap(w), snap(l)
        variant = self.pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u")
        self.place(cell, variant, x, y)
        m1 = variant.dbbox_per_layer(self.index["Metal1"])
        return (x + m1.left, y + m1.bottom, x + m1.right, y + m1.top)

    def ring(self, cell, x1, y1, x2, y2, width=RING):
        """A closed p+ ring on the substrate, (x1, y1, x2, y2) its Activ's outer edge: ptap1 pieces (bottom and
        top across the whole width, the sides between them) under one closed Metal1 band of the same
        width. Returns the band's four boxes (bottom, top, west, east)."""
        x1, y1, x2, y2, w = snap(x1), snap(y1), snap(x2), snap(y2), snap(width)
        for y in (y1, y2 - w):
            self.tap(cell, "ptap1", x1, y, x2 - x1, w)
        for x in (x1, x2 - w):
            self.tap(cell, "ptap1", x, y1 + w + RING_GAP, w, y2 - y1 - 2 * (w + RING_GAP))
        bands = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
        for band in bands:
            self.box(cell, "Metal1", *band)
        return bands

    def write(self, cell, path):
        """The cell and its children alone, as GDS."""
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        options.deselect_all_layers()
        for index in self.layout.layer_indexes():
            if index != self.well_net_index:
                options.add_layer(index, self.layout.get_info(index))
        self.layout.write(path, options)

    def mos(self, cell, kind, w, l, ng, x, y, gate="top"):
        """A sg13_lv MOS PCell at (x, y) (its Activ's lower left), fingers side by side, with every gate
        contacted through a poly strap and a Metal1 bar beyond the Activ edge (gate = "top", "bottom" or
        "both"). Returns a Mos with the Metal1 strips' x spans (source, drain, source, ... from the left)
        and the gate bars' y spans."""
        variant = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.place(cell, variant, x, y)
        finger = w / ng
        strips = spans(self.layout, variant, self.index["Metal1"])
        gates = spans(self.layout, variant, self.index["GatPoly"])
        bars = []
        for side in ("top", "bottom") if gate == "both" else (gate,):
            # contact 0.20 um beyond the Activ edge: its Metal1 bar then clears the strips by M1.b (a finger
            # under 0.3 um has Activ 0.3 um wide at its contacts: the edge is the Activ's, not the finger's)
            edge = max(finger, round(variant.dbbox_per_layer(self.index["Activ"]).height(), 3)) if side == "top" else 0.0
            sign = 1 if side == "top" else -1
            c1, c2 = sorted((edge + sign * 0.20, edge + sign * 0.36))
            p1, p2 = c1 - CONT_POLY_ENC, c2 + CONT_POLY_ENC
            centres = [(g1 + g2) / 2 for g1, g2 in gates]
            half = CONT / 2 + CONT_POLY_ENC
            self.box(cell, "GatPoly", x + min(gates[0][0], centres[0] - half), y + p1,
                     x + max(gates[-1][1], centres[-1] + half), y + p2)
            for cx in centres:
                self.box(cell, "Cont", x + cx - CONT / 2, y + c1, x + cx + CONT / 2, y + c2)
            self.box(cell, "Metal1", x + centres[0] - CONT / 2 - 0.05, y + c1,
                     x + centres[-1] + CONT / 2 + 0.05, y + c2)
            bars.append((y + c1, y + c2))
        return Mos(x, y, finger, [(x + a, x + b) for a, b in strips], [(x + a, x + b) for a, b in gates], bars)


class Mos:
    def __init__(self, x, y, finger, strips, gates, bars):
        self.x, self.y, self.finger = x, y, finger
        self.strips = strips          # Metal1 source/drain strips, left to right
        self.gates = gates            # poly fingers
        self.bars = bars              # gate Metal1 bars (y spans)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spans(layout, cell, layer):
    """x spans of a PCell's shapes on one layer, left to right (merged, one per column)."""
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    spans = sorted({(b.left * layout.dbu, b.right * layout.dbu) for b in (p.bbox() for p in region.each())})
    return [(round(a, 3), round(b, 3)) for a, b in spans]


def _fit(lo, hi, size, space, centre=True):
    """Left edges of as many squares of `size` at pitch size + space as fit between lo and hi, centred."""
    n = int((hi - lo + space + 1e-6) // (size + space))
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    start = lo + (hi - lo - used) / 2 if centre else lo
    return [round(start + k * (size + space), 3) for k in range(n)]


class Instance:
    """One x line of a subcircuit: its name (lower case), nodes, model and parameters."""

    def __init__(self, words):
        self.name = words[0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        self.nodes, self.model = plain[:-1], plain[-1]
        self.params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)

    def um(self, key):
        """A size parameter in um."""
        match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", self.params[key])
        if not match:
            raise ValueError(f"{self.name}: {key}={self.params[key]} is not a size")
        scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[match.group(2)[:1]]
        return float(match.group(1)) * scale

    @property
    def ng(self):
        return int(self.params.get("ng", "1"))

    @property
    def w(self):
        return self.um("w")

    @property
    def l(self):  # noqa: E743
        return self.um("l")

    @property
    def finger(self):
        """One finger's width, um."""
        return self.w / self.ng


def read_subcircuit(path, name):
    """Ports and x instances of one subcircuit of a SPICE file (continuation lines joined; comments after
    $ or ; dropped)."""
    lines = []
    for raw in open(path):
        line = re.split(r"[$;]", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            instances.append(Instance(words))
    if ports is None:
        raise ValueError(f"{path} holds no subcircuit {name}")
    return ports, instances


def trial(drawing, cell, ports, folder):
    """A region drawn on its own (python3 layout/REGION.py, a check while drawing): its GDS in folder, its
    size and ports printed."""
    drawing.write(cell, os.path.join(folder, cell.name + ".gds"))
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")
    for name, rect in ports.items():
        print(name, rect)

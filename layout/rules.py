"""LU.b tie distance and wide-line spacing (M1.e/f, Mn.e/f, TM2.bR), measured on a drawn GDS.

Usage: python3 layout/rules.py build/gds/tia_core.gds [TOP]    (a Python with the klayout module; TOP:
top cell, tia_core by default)
Prints tie_distance_um and wide_space_margin_um as "name = number"; exits 1 on a missing or unreadable
GDS, a missing top cell or a layout without Activ. Run by the sign-off tool (bench rules), it first checks
that $SIGNOFF_NETLIST holds the extraction of the same top cell.

tie_distance_um: N+ is Activ outside pSD, nSD:block, NWell and PWell:block, gates included (the kit's
nactiv in pwell); a tie is Activ inside pSD there (ptap1). The ties grow by a disc until they cover all
N+, bisected to 0.002 um. No N+ prints 0; no tie prints 1e6 (unbounded).
wide_space_margin_um: least space from a wide line's edge to a facing edge on its layer with a parallel
run above the rule's, less the rule's space. With no such pair nothing can violate a rule, and the
margin prints 1e6 (unbounded).
"""

import math
import os
import sys

import klayout.db as db

TOP = "tia_core"
UNBOUNDED = 1.0e6
LU_B = 20.0

LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# Wide-line rules: name, width above which a line is wide, parallel run above which the rule
# applies, space (um). TopMetal1 has none.
METAL1_RULES = [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]
METALN_RULES = [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]
WIDE_RULES = {
    "Metal1": METAL1_RULES, "Metal2": METALN_RULES, "Metal3": METALN_RULES, "Metal4": METALN_RULES,
    "Metal5": METALN_RULES, "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

CIRCLE_SIDES = 256      # disc of the tie growth: 1.5 nm over the true circle at 20 um
RESOLUTION = 0.002      # bisection of the tie distance, um
FIRST_SEARCH = 1.0      # space looked for beyond the rule's value, um; grows by 4 until a pair is found


class Refused(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Refused(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # any reader fault
        raise Refused(f"unreadable GDS {path}: {str(error).splitlines()[0]}")
    top = layout.cell(top_name)
    if top is None:
        raise Refused(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def fmt(value):
    return f"{value:.3f}"


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f})"


# LU.b

def disc(radius):
    """A polygon around a circle of `radius` dbu (the circle inside it)."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def uncovered(nplus, pieces, radius):
    """N+ farther than `radius` dbu from every tie (the ties as convex pieces)."""
    if radius <= 0:
        return nplus
    shape = disc(radius)
    grown = db.Region()
    for piece in pieces:
        grown.insert(piece.minkowski_sum(shape, False))
    return nplus - grown


def tie_distance(layout, top):
    """Greatest distance from N+ active outside NWell to a substrate tie, by bisection on the tie
    region grown by a disc: the farthest point may lie inside an N+ area, not only on its edge."""
    activ = region(layout, top, "Activ")
    if activ.is_empty():
        raise Refused("no Activ in the layout")
    substrate = activ - region(layout, top, "NWell") - region(layout, top, "PWell.block")
    # gates included: N+ is Activ outside pSD and nSD:block, as the kit's nactiv
    nplus = substrate - region(layout, top, "pSD") - region(layout, top, "nSD.block")
    ties = substrate & region(layout, top, "pSD")
    dbu = layout.dbu
    print(f"tie: N+ outside NWell {nplus.area() * dbu * dbu:.2f} um2 in {nplus.count()} parts, "
          f"substrate ties {ties.area() * dbu * dbu:.2f} um2 in {ties.count()} parts")
    if nplus.is_empty():
        print("tie: no N+ active outside an n-well")
        return 0.0
    if ties.is_empty():
        print("tie: no substrate tie at all")
        return UNBOUNDED
    # convex pieces: their sums with the disc are far quicker than the ties' own
    pieces = [db.Polygon(piece) for polygon in ties.each() for piece in polygon.decompose_convex()]
    reach = nplus.bbox() + ties.bbox()
    low, high = 0, math.hypot(reach.width(), reach.height()) + 1
    while (high - low) * dbu > RESOLUTION:
        middle = (low + high) / 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    rest = uncovered(nplus, pieces, low)
    if not rest.is_empty():
        print(f"tie: farthest N+ at {place(layout, next(rest.each()).bbox())}, LU.b allows {LU_B:g} um")
    return high * dbu


# Wide-line spacing

def wide_lines(layout, top):
    """Each rule with wide lines on its layer: layer, rule, width, run, space, metal, wide parts."""
    found = []
    for layer, rules in WIDE_RULES.items():
        metal = region(layout, top, layer)
        if layer == "TopMetal2":
            metal = metal - region(layout, top, "IND")
        for rule, width, run, space in rules:
            half = round(width / 2 / layout.dbu)
            # opened by half the width: only parts wider than `width` remain
            wide = metal.sized(-half).sized(half) & metal
            if not wide.is_empty():
                found.append((layer, rule, width, run, space, metal, wide))
    return found


def space_margin(layout, top):
    """Least space beside a wide line, less the space its rule needs, with its place."""
    dbu = layout.dbu
    candidates = wide_lines(layout, top)
    for layer in WIDE_RULES:
        counts = [f"{rule} {wide.count()}" for lyr, rule, _, _, _, _, wide in candidates if lyr == layer]
        if counts:
            print(f"wide: {layer} wide parts: {', '.join(counts)}")
    if not candidates:
        print("wide: no wide line on Metal1 to Metal5 or TopMetal2")
        return UNBOUNDED
    extent = max(math.hypot(metal.bbox().width(), metal.bbox().height())
                 for *_, metal, _ in candidates) * dbu
    search = FIRST_SEARCH
    while True:
        worst = None
        for layer, rule, width, run, space, metal, wide in candidates:
            # unshielded: a wide neighbour's own edges would shield it, as the wide part lies on them
            pairs = metal.separation_check(
                wide, round((space + search) / dbu), metrics=db.Metrics.Projection,
                min_projection=round(run / dbu) + 1, shielded=False)  # run longer than `run`
            for pair in pairs.each():
                margin = pair.distance() * dbu - space
                if worst is None or margin < worst[0]:
                    worst = (margin, layer, rule, pair.distance() * dbu, space, pair.bbox())
        # pairs not found have margins above `search`: the least found is the least of all
        if worst is not None:
            margin, layer, rule, actual, space, box = worst
            print(f"wide: worst {rule} on {layer} at {place(layout, box)}: space {fmt(actual)} um, "
                  f"needs {fmt(space)} um")
            return margin
        if search > extent:
            print("wide: no wide line has a neighbour with a parallel run above its rule's")
            return UNBOUNDED
        search *= 4


def check_netlist(path, top_name):
    """The sign-off tool's netlist of this run must be the extraction of the same top cell, so that the
    figures belong to the circuit that the other benches simulate."""
    try:
        text = open(path).read()
    except OSError as error:
        raise Refused(f"cannot read the netlist {path}: {error}")
    lines = text.splitlines()
    opened = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", top_name]]
    if not opened:
        raise Refused(f"{path} holds no subcircuit {top_name}")
    if "extracted" not in " ".join(lines[max(0, opened[0] - 2):opened[0]]):
        raise Refused(f"{path}: {top_name} there is not an extraction of a layout")
    print(f"netlist: {path} holds the extraction of {top_name}")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    top_name = argv[2] if len(argv) == 3 else TOP
    try:
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], top_name)
        layout, top = load(argv[1], top_name)
        distance = tie_distance(layout, top)
    except Refused as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"tie_distance_um = {fmt(distance)}")
    margin = space_margin(layout, top)
    print(f"wide_space_margin_um = {fmt(margin)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

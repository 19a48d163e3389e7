"""A drawn cell's n-wells that are not on vdd (tia_core's, the bias's): their nets, areas and perimeters,
for the benches.

The kit's extraction (Magic, capacitance only) carries no n-well-to-substrate capacitance and the PSP
model has no well junction, so a well that moves with a signal (Mz's on n1, the trim switches' on fb and
c0 to c3, the input hold's on vref, Mzr's on n1r) loads its net with nothing in simulation unless a bench
adds it. layout/core.py (make gds) calls write() after drawing, and the benches add the kit's
n-well-to-substrate diode (ddnwpsub, diodes.lib) for each well from the two files it writes beside the GDS:

  tia_core.wells       a table, one merged NWell polygon a line: its net in the extracted tia_core (Magic's
                       names: a block's inner net is x4_c0), the same net in the schematic (x4.c0), its
                       area (um2) and perimeter (um)
  tia_core_wells.sp    subcircuit tia_core_wells: one ddnwpsub a well, its ports the substrate and then
                       each well net in the table's order; a plain deck instantiates it once a copy of
                       tia_core, on that copy's nets (benches/core.sp)

A deck names a well's net by its schematic path (xc.x4.c0 in a deck with tia_core itself, benches/core.sp),
which the sign-off tool maps to the extraction's name (xc.x4_c0) in an extracted run, so that a
--schematic run puts the same diodes on the same nets. The whole macro's file (baltrim.wells and
baltrim_wells.sp, written by layout/baltrim.py from its blocks' wells) names them in the macro
(xc_x4_c0 and xc.x4.c0), and its decks write x1.xc.x4.c0, which the tool maps to the flat x1.xc_x4_c0. The
command benches take the table's schematic names in a schematic run (baltrim/wells.py). The files come
from the last `make gds`.

The bias (layout/bias.py) is drawn flat: its wells (mp2's on s2, md2's on sd) are written the same way
as bias.wells and bias_wells.sp (subcircuit bias_wells), each net under its own name in both columns.

Each region draws its wells with Drawing.well, which leaves the net that the region ties the well to as a
text on a layer that the GDS leaves out; a merged polygon takes the net of the texts inside it. A polygon
with no text, or with texts of two nets, stops the build.
"""

import os

import klayout.db as db

from kit import read_subcircuit

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SPICE = os.path.join(ROOT, "spice")
CELL = "tia_core"
SUPPLY = "vdd"       # wells on vdd are the supply's and need no diode


def files(cell=CELL):
    """(table, netlist, subcircuit) names of a cell's wells: tia_core.wells, tia_core_wells.sp,
    tia_core_wells."""
    return f"{cell}.wells", f"{cell}_wells.sp", f"{cell}_wells"


def net_names(cell=CELL):
    """{(region cell, region net): (extracted name, schematic name)} from the schematic: a region's port
    takes the tia_core net that the instance joins it to, an inner net the instance's prefix."""
    _, instances = read_subcircuit(os.path.join(SPICE, cell + ".sp"), cell)
    names = {}
    for x in instances:
        path = os.path.join(SPICE, x.model + ".sp")
        if not os.path.exists(path):
            continue    # a kit device (xmbn)
        ports, _ = read_subcircuit(path, x.model)
        names[x.model] = (x.name, dict(zip(ports, x.nodes)))
    return names


def name(names, region, net, cell=CELL):
    """The net's (extracted, schematic) names in the cell."""
    if region == cell:
        return net, net     # a device of the cell itself (tia_core's holdb inverter, every bias device)
    if region not in names:
        raise ValueError(f"a well in cell {region}, which {cell}'s schematic does not instantiate")
    instance, ports = names[region]
    if net in ports:
        return ports[net], ports[net]
    return f"{instance}_{net}", f"{instance}.{net}"


def drawn_wells(layout, top, nwell, marks, cell=CELL):
    """[(extracted net, schematic net, area um2, perimeter um)] of every merged NWell polygon under top
    (drawn as `cell`) that is not on vdd, sorted by net and then by area, largest first."""
    dbu = layout.dbu
    names = net_names(cell)
    texts = []
    it = top.begin_shapes_rec(marks)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            point = (it.trans() * shape.text.trans).disp
            texts.append((db.Point(point.x, point.y), name(names, it.cell().name, shape.text.string, cell)))
        it.next()
    rows = []
    for polygon in db.Region(top.begin_shapes_rec(nwell)).merged().each():
        nets = {net for point, net in texts if polygon.inside(point)}
        box = polygon.bbox().to_dtype(dbu)
        if not nets:
            raise ValueError(f"an n-well at {box} holds no region's net: draw it with Drawing.well")
        if len(nets) > 1:
            raise ValueError(f"the n-well at {box} joins nets {sorted(nets)}")
        extracted, schematic = nets.pop()
        if extracted == SUPPLY:
            continue
        rows.append((extracted, schematic, polygon.area() * dbu * dbu, polygon.perimeter() * dbu))
    if not rows:
        raise ValueError(f"no n-well off vdd in {cell}: the benches expect its wells (tia_core: Mz, Mzr, the hold "
                         "and the switches; bias: mp2 and md2)")
    return sorted(rows, key=lambda r: (r[0], -r[2]))


def ports(rows):
    """The well nets in the table's order, each once."""
    return list(dict.fromkeys(row[0] for row in rows))


def write(rows, folder, gds, cell=CELL):
    """The table and the subcircuit beside the GDS."""
    table, netlist, subckt = files(cell)
    source = os.path.relpath(gds, ROOT)
    head = (f"Generated by layout/wells.py (make gds) from the drawn n-wells of {source}; do not edit.")
    with open(os.path.join(folder, table), "w") as out:
        out.write(f"# {cell}'s n-wells not on vdd, one merged NWell polygon a line. {head}\n")
        out.write("# net (extracted)  net (schematic)  area_um2  perimeter_um\n")
        for extracted, schematic, area, perimeter in rows:
            out.write(f"{extracted} {schematic} {area:.4f} {perimeter:.4f}\n")
    nets = ports(rows)
    with open(os.path.join(folder, netlist), "w") as out:
        out.write(f"* {subckt}: {cell}'s drawn n-wells not on vdd, each as the kit's n-well-to-substrate\n"
                  "* diode (ddnwpsub: area ab in m2, perimeter pb in m), which neither Magic's extraction nor\n"
                  f"* the PSP model carries.\n* {head}\n"
                  "* Ports: the substrate, then the well nets (schematic names, which the sign-off tool maps to\n"
                  "* the extraction's in a deck): "
                  + " ".join(dict.fromkeys(row[1] for row in rows)) + "\n")
        out.write(f".subckt {subckt} sub {' '.join(nets)}\n")
        for k, (extracted, schematic, area, perimeter) in enumerate(rows, 1):
            out.write(f"xw{k} {extracted} sub ddnwpsub ab={area:.4f}e-12 pb={perimeter:.4f}e-6\n")
        out.write(f".ends {subckt}\n")
